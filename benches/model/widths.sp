* Model tables, pulse widths at the driver inputs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tx_lane.sp
.include @STIMULUS@

Vdd vdd 0 {vdd}

* driver into its pad and 50 ohm
Rload tx_pin 0 50

.options abstol=1e-11
.tran 1p 320p 0 2p

.control
run
let half = @VDD@/2
meas tran width_msb trig v(msb) val=$&half rise=1 targ v(msb) val=$&half fall=1
meas tran width_lsb trig v(lsb) val=$&half rise=1 targ v(lsb) val=$&half fall=1
meas tran width_notch trig v(msb_post) val=$&half fall=1 targ v(msb_post) val=$&half rise=1
quit
.endc
.end
