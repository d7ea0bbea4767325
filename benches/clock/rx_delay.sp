receive clock delay against interpolator code
.include header.spice
.include cells.spice

* slicer and retimer clock pin capacitance, per pin, from the block testbenches
.param cslicer=0.71f
.param cretimer=0.5f

* supply, and the code schedule and run settings written by rx_delay_table.sh
Vdd vdd 0 {vdd}
Vrst rst 0 0
.include rx_codes.spice

* forwarded clock at the far-end pin, 0.25 V peak to peak at the pad
Vs src 0 SIN({vdd/2} {0.25*vdd/0.7} 4G)
Rs src pin 50
Xpad pad pin 0 pad
Xterm pad 0 termination

* receive clock path
Xrx pad rxo vdd 0 clock_receiver
Xquad rxo i q vdd 0 rccr_quadrature
Xphase i q spine code0 code1 code2 code3 code4 code5 code6 rst vdd 0 rx_phase_interpolator

* receive spine, two 0.5 mm halves driven at the middle
Xspine_a spine far_a a01 a02 a03 a04 a05 a06 a07 a08 a09 a10 a11 a12 a13 a14 a15 0 clock_line length=0.5
Xspine_b spine far_b b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15 0 clock_line length=0.5

* Lane loads. rx_delay_table.sh deletes the lines from here to the end marker for the code sweep, because
* they do not move the interpolator's pre-driver output and cost a quarter of the run time.
*+ lane loads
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
Xsclk far_b sclk sclkb rck0 rck0b rck1 rck1b 0 0 0 vdd vdd 0 slicer_clock_buffer
Csclk sclk 0 {3*cslicer}
Csclkb sclkb 0 {3*cslicer}
Crck0 rck0 0 {3*cretimer}
Crck0b rck0b 0 {3*cretimer}
Crck1 rck1 0 {3*cretimer}
Crck1b rck1b 0 {3*cretimer}
*- lane loads

* Hold the first limiter of each RC-CR output low during the operating point. Both sit at their trip
* points otherwise, and the solver does not converge.
.ic v(xquad.q1)=0 v(xquad.i1)=0

.options abstol=1e-11
.csparam vsupply={vdd}

.control
tran 1p $&tstop 0 $&tmax
let vhalf = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
echo "rx_phase_period_s 250e-12"

if loads > 0.5

* The pre-driver output s4 is where the sweep measures. Trace its rise through the spine to the slicer clock
* in two periods ahead of the last, after the slicer clock buffer's divider has settled.
  let n = 0
  while n < 2
    let tstart = tstop - (3 - n)*250p
    let ts4 = -1
    let ts4f = -1
    let tout = -1
    let tfar = -1
    let tclk = -1
    let tclkf = -1
    let ar0 = -1
    let ar = -1
    let af0 = -1
    let af = -1
    let br0 = -1
    let br = -1
    let bf0 = -1
    let bf = -1
    meas tran ts4 when v(xphase.s4)=$&vhalf rise=1 td=$&tstart
    meas tran ts4f when v(xphase.s4)=$&vhalf fall=1 td=$&ts4
    meas tran tout when v(spine)=$&vhalf fall=1 td=$&ts4
    meas tran tfar when v(far_b)=$&vhalf fall=1 td=$&tout
    meas tran tclk when v(sclk)=$&vhalf rise=1 td=$&tfar
    meas tran tclkf when v(sclk)=$&vhalf fall=1 td=$&tclk
    meas tran ar0 when v(far_a)=$&vlow rise=1 td=$&tstart
    meas tran ar when v(far_a)=$&vhigh rise=1 td=$&ar0
    meas tran af0 when v(far_a)=$&vhigh fall=1 td=$&tstart
    meas tran af when v(far_a)=$&vlow fall=1 td=$&af0
    meas tran br0 when v(far_b)=$&vlow rise=1 td=$&tstart
    meas tran br when v(far_b)=$&vhigh rise=1 td=$&br0
    meas tran bf0 when v(far_b)=$&vhigh fall=1 td=$&tstart
    meas tran bf when v(far_b)=$&vlow fall=1 td=$&bf0
    let back = tclk - ts4
    let order = (ts4 gt 0) * (tout gt ts4) * (tfar gt tout) * (tclk gt tfar)
    let stretch = (tclkf - tclk) - (ts4f - ts4)
    let ar = ar - ar0
    let af = af - af0
    let br = br - br0
    let bf = bf - bf0
    echo "rx_phase_spine $&back $&order $&stretch $&ar $&af $&br $&bf"
    let n = n + 1
  end

* q after i on both edges, in the last full period
  let tstart = tstop - 500p
  let ti = -1
  let tq = -1
  let tif = -1
  let tqf = -1
  meas tran ti when v(i)=$&vhalf rise=1 td=$&tstart
  meas tran tq when v(q)=$&vhalf rise=1 td=$&ti
  meas tran tif when v(i)=$&vhalf fall=1 td=$&ti
  meas tran tqf when v(q)=$&vhalf fall=1 td=$&tif
  echo "rx_phase_iq_s $&ti $&tq $&tif $&tqf"

* Give the phase of the arm A rise within the period, for the code schedule of the sweep. Both runs start
* the forwarded clock at time zero, so the phase is the same in both.
  let tax = -1
  let tpada = -1
  let tstart = tstop - 750p
  meas tran vmean avg v(pad) from=1n to=$&tstop
  meas tran tax when v(xphase.ax)=$&vhalf rise=1 td=$&tstart
  let tstart = tax - 250p
  meas tran tpada when v(pad)=$&vmean rise=1 td=$&tstart
  let armphase = tax - 250p*floor(tax/250p)
  let lead = tax - tpada
  echo "rx_phase_arm_s $&armphase $&lead"

else

* Find the arm A rise that each code is measured on, with the holds of rx_delay_table.sh: two more periods for
* the first code of a quadrant, and one more for the last, which is measured a period before its end.
  let start = tsettle
  let j = 1
  let n = 0
  let tarms = vector(nmeasured + 1)
  while j <= leadin + nmeasured
    let quadrant = floor((j - leadin)*stride/32)
    let entry = quadrant ne floor((j - 1 - leadin)*stride/32)
    let last = quadrant ne floor((j + 1 - leadin)*stride/32)
    let periods = hold + 2*entry + last
    if j >= leadin
      let tarms[n] = start + (periods - last*(periods - hold))*250p + tarm0 + 62.5p*quadrant
      let n = n + 1
    end
    let start = start + periods*250p
    let j = j + 1
  end

* Trace a code-0 edge from the pad through i to the pre-driver output. At ff_cold i crosses a few ps
* before the pad's mean, so its search starts 50 ps early.
  let tpad0 = -1
  let ti0 = -1
  let ts40 = -1
  let tarm = tarms[0]
  let tstart = tarm - tlead - 20p
  meas tran vmean avg v(pad) from=1n to=$&tsettle
  meas tran tpad0 when v(pad)=$&vmean rise=1 td=$&tstart
  let tfrom = tpad0 - 50p
  meas tran ti0 when v(i)=$&vhalf rise=1 td=$&tfrom
  meas tran ts40 when v(xphase.s4)=$&vhalf rise=1 td=$&ti0
  echo "rx_phase_chain_s $&tpad0 $&ti0 $&ts40"

* Measure the first pre-driver rise after each code's arm A rise, the pad rise before it and the fall after
* it, and code 0 once more at the end.
  let n = 0
  while n <= nmeasured
    let tarm = tarms[n]
    let k = n*stride
    let tpad = -1
    let ts4 = -1
    let tfall = -1
    let tstart = tarm + 20p
    meas tran ts4 when v(xphase.s4)=$&vhalf rise=1 td=$&tstart
    meas tran tfall when v(xphase.s4)=$&vhalf fall=1 td=$&ts4
    let tstart = ts4 - 250p
    meas tran tpad when v(pad)=$&vmean rise=1 td=$&tstart
    let delay = ts4 - tpad
    let high = tfall - ts4
    if n < nmeasured
      echo "rx_phase_code $&k $&delay $&high"
    else
      echo "rx_phase_wrap $&delay $&high"
    end
    let n = n + 1
  end

end
echo "rx_phase_done"
.endc
.end
