* strongarm_slicer pin capacitance
.include header.spice
.include cells.spice
.param vth={0.4167*vdd}

* supplies, threshold and input at the top threshold
vdd vdd 0 {vdd}
vin in 0 dc {vth} ac 1
vref ref 0 {vth}
vclk clk 0 pulse(0 {vdd} 200p 20p 20p 105p 250p)
vhi hi 0 {vdd}
vlo lo 0 0
Xslicer in ref clk lo lo lo hi hi hi hi hi hi lo lo lo hi lo q qb vdd 0 strongarm_slicer
Cq q 0 1.5f
Cqb qb 0 1.5f

.control
* input capacitance in reset, from the small-signal current at 1 GHz
ac lin 1 1g 1g
let cin = -imag(i(vin))/(2*pi*1e9)*1e15
echo "slicer_pins: input capacitance in reset $&cin fF"
echo "in_pin_ff = $&cin"

* clock capacitance from the charge drawn over one rising edge
tran 0.5p 500p
let vdd_now = v(vdd)[0]
meas tran qclk integ i(vclk) from=190p to=300p
let cclk = -qclk/vdd_now*1e15
echo "slicer_pins: clock charge $&qclk C"
echo "clk_pin_ff = $&cclk"
.endc
.end
