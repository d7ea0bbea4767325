sampling clock path
.include header.spice
.include cells.spice
.include @SETUP@

Vdd vdd 0 {vdd}

* forwarded clock at the far-end pin, 0.25 V peak to peak at the pad
Vs src 0 SIN({vdd/2} {0.25*vdd/0.7} 4G 0 0 {phase})
Rs src pin 50
Xpad pad pin 0 pad
Xterm pad 0 termination

* receive clock path, the interpolator is placed by setup.spice
Xrx pad rxo vdd 0 clock_receiver
Xquad rxo i q vdd 0 rccr_quadrature

* receive spine, two 0.5 mm halves driven at the middle
Xspine_a spine far_a a01 a02 a03 a04 a05 a06 a07 a08 a09 a10 a11 a12 a13 a14 a15 0 clock_line length=0.5
Xspine_b spine far_b b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15 0 clock_line length=0.5

* other lanes' slicer clock buffers
Xload_a02 a02 vdd 0 slicer_clock_tap_load
Xload_a04 a04 vdd 0 slicer_clock_tap_load
Xload_a06 a06 vdd 0 slicer_clock_tap_load
Xload_a08 a08 vdd 0 slicer_clock_tap_load
Xload_a10 a10 vdd 0 slicer_clock_tap_load
Xload_a12 a12 vdd 0 slicer_clock_tap_load
Xload_a14 a14 vdd 0 slicer_clock_tap_load
Xload_b02 b02 vdd 0 slicer_clock_tap_load
Xload_b04 b04 vdd 0 slicer_clock_tap_load
Xload_b06 b06 vdd 0 slicer_clock_tap_load
Xload_b08 b08 vdd 0 slicer_clock_tap_load
Xload_b10 b10 vdd 0 slicer_clock_tap_load
Xload_b12 b12 vdd 0 slicer_clock_tap_load
Xload_b14 b14 vdd 0 slicer_clock_tap_load
Xload_afar far_a vdd 0 slicer_clock_tap_load

* data lane's slicer clock buffer at the far end of half b, with its trim and its pins
Xsclk far_b sclk sclkb rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3 vdd 0 slicer_clock_buffer
Csclk sclk 0 {3*cslicer}
Csclkb sclkb 0 {3*cslicer}
Crck0 rck0 0 {3*cretimer}
Crck0b rck0b 0 {3*cretimer}
Crck1 rck1 0 {3*cretimer}
Crck1b rck1b 0 {3*cretimer}

.options abstol=1e-11
.csparam vsupply={vdd}
