* Driver static levels
.include @HEADER@
.include @NETLIST@
.include @LEVEL@

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* data planes, post tap off
Vmsb msb_source 0 0
Vlsb lsb_source 0 0
Rmsb msb_source msb 200
Rlsb lsb_source lsb 200
Rmsb_post vss msb_post 200
Rlsb_post vss lsb_post 200
Rpost post vss 1k

* driver, pad and far-end termination
Xdriver post post post post post post post post post post post post
+ msb msb_post lsb lsb_post pin vdd vss tx_driver
Xterm pin vss termination

.control
op
let level0 = v(pin)
let supply0 = -i(vdd)
set level0 = "$&level0"
set supply0 = "$&supply0"
alter vlsb dc = @VDD@
op
let level1 = v(pin)
let supply1 = -i(vdd)
set level1 = "$&level1"
set supply1 = "$&supply1"
alter vlsb dc = 0
alter vmsb dc = @VDD@
op
let level2 = v(pin)
let supply2 = -i(vdd)
set level2 = "$&level2"
set supply2 = "$&supply2"
alter vlsb dc = @VDD@
op
let level3 = v(pin)
let supply3 = -i(vdd)
set level3 = "$&level3"
set supply3 = "$&supply3"
echo "$level0 $supply0" > @LEVELS@
echo "$level1 $supply1" >> @LEVELS@
echo "$level2 $supply2" >> @LEVELS@
echo "$level3 $supply3" >> @LEVELS@
.endc
.end
