* Charge drawn by the ck0 pins of the lane's mux4 blocks
.include @HEADER@
.include @NETLIST@
.include @LOADS@

* supplies
Vclk vdd 0 {vdd}
Vss vss 0 0
.csparam vsupply={vdd}

* four phases with 15 ps ramps, each pin taken alone
* ck180 and ck270 start high, so every latch sees complementary clocks at the operating point.
.param ramp=15p
Vck0 ck0 0 pulse(0 {vdd} 0 ramp ramp {250p-ramp} 500p)
Vck90 ck90 0 pulse(0 {vdd} 125p ramp ramp {250p-ramp} 500p)
Vck180 ck180 0 pulse({vdd} 0 0 ramp ramp {250p-ramp} 500p)
Vck270 ck270 0 pulse({vdd} 0 125p ramp ramp {250p-ramp} 500p)
Xmux ck0 ck90 ck180 ck270 vdd vss mux_loads

.control
* The rise at 0.5 ns draws within 0.3 % of the charge of the one at 1 ns at tt.
tran 0.5p 0.6n

* integrate the ck0 current over its rise at 0.5 ns
let charge = integ(-i(Vck0))
meas tran charge_start find charge at=0.49n
meas tran charge_end find charge at=0.54n
let pin_cap = (charge_end - charge_start)/vsupply
echo "pin_cap = $&pin_cap"
.endc
.end
