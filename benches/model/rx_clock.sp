* Model tables, receive clock path from the pad to the slicer clock
.include @HEADER@
.include @NETLIST@

* slicer and retimer clock pin capacitance, per pin, as the clock bench loads them
.param cslicer=0.71f
.param cretimer=0.5f

* supply, stepped by the script for the supply terms
.param dvdd=0
Vdd vdd 0 {vdd+dvdd}
.csparam vsupply={vdd+dvdd}

* forwarded clock at the far-end pin, 0.25 V peak to peak at the pad
Vs src 0 SIN({vdd/2} {0.25*vdd/0.7} 4G)
Rs src pin 50
Xpad pad pin 0 pad
Xterm pad 0 termination

* receive clock path, every phase code bit low
Xrx pad rxo vdd 0 clock_receiver
Xquad rxo i q vdd 0 rccr_quadrature
@INTERPOLATOR@

* receive spine, two 0.5 mm halves driven at the middle
Xspine_a spine far_a a01 a02 a03 a04 a05 a06 a07 a08 a09 a10 a11 a12 a13 a14 a15 0 clock_line length=0.5
Xspine_b spine far_b b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15 0 clock_line length=0.5

* the other lanes' slicer clock buffers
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

* the data lane's slicer clock buffer at the far end of half b, its pins as capacitors
@BUFFER@
Csclk sclk 0 {3*cslicer}
Csclkb sclkb 0 {3*cslicer}
Crck0 rck0 0 {3*cretimer}
Crck0b rck0b 0 {3*cretimer}
Crck1 rck1 0 {3*cretimer}
Crck1b rck1b 0 {3*cretimer}

* Hold the first limiter of each RC-CR output low, because the AC-coupled path sits at its trip
* points otherwise and the solver does not converge.
.ic v(xquad.q1)=0 v(xquad.i1)=0

.options abstol=1e-11
.tran 1p @STOP@ 0 @TMAX@

.control
run
let half = vsupply/2
let periods = @PERIODS@
let start = @STOP@ - (periods + 1)*250p

* slicer clock edges over the last periods
let n = 0
let from = start
let rise = -1
let fall = -1
while n < periods
  meas tran rise when v(sclk)=$&half rise=1 td=$&from
  meas tran fall when v(sclk)=$&half fall=1 td=$&rise
  echo "sclk_rise_s $&rise"
  echo "sclk_fall_s $&fall"
  let from = rise + 125p
  let n = n + 1
end

* Trace one pad edge of each polarity to the slicer clock, each node crossing its own mean after the
* node before it, with the slew at each crossing.
let node_pad = v(pad)
meas tran mean_pad avg node_pad from=$&start to=@STOP@
let node_pad = node_pad - mean_pad
let slope_pad = deriv(node_pad)
let node_rxo = v(rxo)
meas tran mean_rxo avg node_rxo from=$&start to=@STOP@
let node_rxo = node_rxo - mean_rxo
let slope_rxo = deriv(node_rxo)
let node_i1 = v(xquad.i1)
meas tran mean_i1 avg node_i1 from=$&start to=@STOP@
let node_i1 = node_i1 - mean_i1
let slope_i1 = deriv(node_i1)
let node_i2 = v(xquad.i2)
meas tran mean_i2 avg node_i2 from=$&start to=@STOP@
let node_i2 = node_i2 - mean_i2
let slope_i2 = deriv(node_i2)
let node_i = v(i)
meas tran mean_i avg node_i from=$&start to=@STOP@
let node_i = node_i - mean_i
let slope_i = deriv(node_i)
let node_it = v(xphase.it)
meas tran mean_it avg node_it from=$&start to=@STOP@
let node_it = node_it - mean_it
let slope_it = deriv(node_it)
let node_g = v(xphase.mixp) - v(xphase.mixn)
meas tran mean_g avg node_g from=$&start to=@STOP@
let node_g = node_g - mean_g
let slope_g = deriv(node_g)
let node_k = v(xphase.k2p) - v(xphase.k2n)
meas tran mean_k avg node_k from=$&start to=@STOP@
let node_k = node_k - mean_k
let slope_k = deriv(node_k)
let node_s4 = v(xphase.s4)
meas tran mean_s4 avg node_s4 from=$&start to=@STOP@
let node_s4 = node_s4 - mean_s4
let slope_s4 = deriv(node_s4)
let node_spine = v(spine)
meas tran mean_spine avg node_spine from=$&start to=@STOP@
let node_spine = node_spine - mean_spine
let slope_spine = deriv(node_spine)
let node_n1 = v(xsclk.n1)
meas tran mean_n1 avg node_n1 from=$&start to=@STOP@
let node_n1 = node_n1 - mean_n1
let slope_n1 = deriv(node_n1)
let node_sclk = v(sclk)
meas tran mean_sclk avg node_sclk from=$&start to=@STOP@
let node_sclk = node_sclk - mean_sclk
let slope_sclk = deriv(node_sclk)
let cross_pad_r = -1
meas tran cross_pad_r when node_pad=0 rise=1 td=$&start
let cross_rxo_r = -1
meas tran cross_rxo_r when node_rxo=0 cross=1 td=$&cross_pad_r
let cross_i1_r = -1
meas tran cross_i1_r when node_i1=0 cross=1 td=$&cross_rxo_r
let cross_i2_r = -1
meas tran cross_i2_r when node_i2=0 cross=1 td=$&cross_i1_r
let cross_i_r = -1
meas tran cross_i_r when node_i=0 cross=1 td=$&cross_i2_r
let cross_it_r = -1
meas tran cross_it_r when node_it=0 cross=1 td=$&cross_i_r
let cross_g_r = -1
meas tran cross_g_r when node_g=0 cross=1 td=$&cross_it_r
let cross_k_r = -1
meas tran cross_k_r when node_k=0 cross=1 td=$&cross_g_r
let cross_s4_r = -1
meas tran cross_s4_r when node_s4=0 cross=1 td=$&cross_k_r
let cross_spine_r = -1
meas tran cross_spine_r when node_spine=0 cross=1 td=$&cross_s4_r
let cross_n1_r = -1
meas tran cross_n1_r when node_n1=0 cross=1 td=$&cross_spine_r
let cross_sclk_r = -1
meas tran cross_sclk_r when node_sclk=0 cross=1 td=$&cross_n1_r
meas tran slew_pad_r find slope_pad at=$&cross_pad_r
meas tran slew_rxo_r find slope_rxo at=$&cross_rxo_r
meas tran slew_i1_r find slope_i1 at=$&cross_i1_r
meas tran slew_i2_r find slope_i2 at=$&cross_i2_r
meas tran slew_i_r find slope_i at=$&cross_i_r
meas tran slew_it_r find slope_it at=$&cross_it_r
meas tran slew_g_r find slope_g at=$&cross_g_r
meas tran slew_k_r find slope_k at=$&cross_k_r
meas tran slew_s4_r find slope_s4 at=$&cross_s4_r
meas tran slew_spine_r find slope_spine at=$&cross_spine_r
meas tran slew_n1_r find slope_n1 at=$&cross_n1_r
meas tran slew_sclk_r find slope_sclk at=$&cross_sclk_r
let cross_pad_f = -1
meas tran cross_pad_f when node_pad=0 fall=1 td=$&start
let cross_rxo_f = -1
meas tran cross_rxo_f when node_rxo=0 cross=1 td=$&cross_pad_f
let cross_i1_f = -1
meas tran cross_i1_f when node_i1=0 cross=1 td=$&cross_rxo_f
let cross_i2_f = -1
meas tran cross_i2_f when node_i2=0 cross=1 td=$&cross_i1_f
let cross_i_f = -1
meas tran cross_i_f when node_i=0 cross=1 td=$&cross_i2_f
let cross_it_f = -1
meas tran cross_it_f when node_it=0 cross=1 td=$&cross_i_f
let cross_g_f = -1
meas tran cross_g_f when node_g=0 cross=1 td=$&cross_it_f
let cross_k_f = -1
meas tran cross_k_f when node_k=0 cross=1 td=$&cross_g_f
let cross_s4_f = -1
meas tran cross_s4_f when node_s4=0 cross=1 td=$&cross_k_f
let cross_spine_f = -1
meas tran cross_spine_f when node_spine=0 cross=1 td=$&cross_s4_f
let cross_n1_f = -1
meas tran cross_n1_f when node_n1=0 cross=1 td=$&cross_spine_f
let cross_sclk_f = -1
meas tran cross_sclk_f when node_sclk=0 cross=1 td=$&cross_n1_f
meas tran slew_pad_f find slope_pad at=$&cross_pad_f
meas tran slew_rxo_f find slope_rxo at=$&cross_rxo_f
meas tran slew_i1_f find slope_i1 at=$&cross_i1_f
meas tran slew_i2_f find slope_i2 at=$&cross_i2_f
meas tran slew_i_f find slope_i at=$&cross_i_f
meas tran slew_it_f find slope_it at=$&cross_it_f
meas tran slew_g_f find slope_g at=$&cross_g_f
meas tran slew_k_f find slope_k at=$&cross_k_f
meas tran slew_s4_f find slope_s4 at=$&cross_s4_f
meas tran slew_spine_f find slope_spine at=$&cross_spine_f
meas tran slew_n1_f find slope_n1 at=$&cross_n1_f
meas tran slew_sclk_f find slope_sclk at=$&cross_sclk_f
echo "rx_clock_done"
quit
.endc
.end
