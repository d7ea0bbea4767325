sampling clock pins
.include header.spice
.include cells.spice
.include pins_setup.spice

* a full-swing ramp into the slicer clock pin and the retimer clock pin
Vdd vdd 0 {vdd}
Vck ck 0 PWL(0 0 100p 0 120p {vdd})
Vrck rck 0 PWL(0 0 100p 0 120p {vdd})
Vin level 0 {0.3*vdd}

.control
echo "sampling_pins: transient"
tran 0.5p 400p
meas tran vsupply avg v(vdd) from=0 to=400p
meas tran q_ck integ i(vck) from=90p to=350p
meas tran q_rck integ i(vrck) from=90p to=350p
let c_ck = -q_ck/vsupply
let c_rck = -q_rck/vsupply
echo "sampling_slicer_pin_f $&c_ck"
echo "sampling_retimer_pin_f $&c_rck"
.endc
.end
