
* Kit cell networks stall at the default abstol.
.options abstol=1e-11
.csparam vsupply={vdd+dvdd}

.control
* Start from zero, because the operating point fails with the latches' stored nodes floating.
* A largest step of 5 ps moved the edges by up to 0.9 ps against 3 ps and added 0.1 ps rms at tt,
* for two thirds of the time.
tran 1p @STOP@ 0 5p uic
let half = vsupply/2

* first slot 0 at the mux pins after the path has settled
meas tran slot0_open when v(ck0)=$&half td=1n rise=1

* MSB mux output edges from that slot on
@MEASURES@
.endc
.end
