* Model tables, transient noise of the receive stages without an operating point at their crossing
.include @HEADER@
.include @NETLIST@
.include @CUTS@

* supply
Vdd vdd 0 {vdd}
.csparam vsupply={vdd}

* Each stage runs in a deck of its own, because together they share every time step. The script keeps the
* lines outside the groups and those of the groups it names.

* @group mix
* the interpolator's mixing stage at code 0, i replayed from the nominal run
@I_SOURCE@
@MIX@
* @end

* @group buffer
* slicer clock buffer, the far end of the spine replayed from the nominal run
@FAR_SOURCE@
@BUFFER@
Csclk sclk 0 {3*0.71f}
Csclkb sclkb 0 {3*0.71f}
Crck0 rck0 0 {3*0.5f}
Crck0b rck0b 0 {3*0.5f}
Crck1 rck1 0 {3*0.5f}
Crck1b rck1b 0 {3*0.5f}
* @end

.options abstol=1e-11
.tran 1p @STOP@ 0 @TMAX@

.control
set wr_singlescale
set wr_vecnames
* @group quiet
* conductances of the noisy devices, and the values of their resistors
save @CONDUCTANCES@
run
wrdata rx_noise_conductance.txt @CONDUCTANCES@
@RESISTANCES@
* @end
* @group noisy_mix
save v(xphase.it) v(xphase.mixp) v(xphase.mixn)
run
let node_g = v(xphase.mixp) - v(xphase.mixn)
wrdata rx_noise_edges_mix.txt v(xphase.it) node_g
* @end
* @group noisy_buffer
save v(far_b) v(xsclk.n1) v(sclk)
run
wrdata rx_noise_edges_buffer.txt v(far_b) v(xsclk.n1) v(sclk)
* @end
echo "transient_done"
quit
.endc
.end
