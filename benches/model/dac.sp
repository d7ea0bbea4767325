* Model tables, threshold DAC output 0 against its code
.include @HEADER@
.include @NETLIST@

.param code=0

Vdd vdd 0 {vdd}
@BITS@

@INSTANCE@

.control
echo "code volts" > @OUT@
compose codes values @CODES@
let k = 0
while k < length(codes)
  let c = codes[k]
  alterparam code = $&c
  reset
  op
  let volts = v(th0)
  echo "$&c $&volts" >> @OUT@
  let k = k + 1
end
quit
.endc
.end
