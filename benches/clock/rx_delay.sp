receive clock delay against phase code
.include header.spice
.include cells.spice

* slicer and retimer clock pin capacitance, per pin, from the block testbenches
.param cslicer=0.71f
.param cretimer=0.5f

.param c0=0 c1=0 c2=0 c3=0 c4=0

* supply and phase code
Vdd vdd 0 {vdd}
Vc0 code0 0 {c0*vdd}
Vc1 code1 0 {c1*vdd}
Vc2 code2 0 {c2*vdd}
Vc3 code3 0 {c3*vdd}
Vc4 code4 0 {c4*vdd}

* forwarded clock at the far-end pin, 0.25 V peak to peak at the pad
Vs src 0 SIN({vdd/2} {0.25*vdd/0.7} 4G)
Rs src pin 50
Xpad pad pin 0 pad
Xterm pad 0 termination

* receive clock path
Xrx pad rxo vdd 0 clock_receiver
Xquad rxo i q vdd 0 rccr_quadrature
Xtrim q spine code0 code1 code2 code3 code4 vdd 0 rx_phase_trim

* The unused i phase carries a copy of the trim's input stage, so both RC-CR outputs see equal loads.
Ndip di i vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u}
Ndin di i 0 0 nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u}
Cdi di 0 {0.15f*wire_scale*cap_scale}

* receive spine, fed at its middle
Xspine_a spine end_a a01 a02 a03 a04 a05 a06 a07 a08 a09 a10 a11 a12 a13 a14 a15 0 clock_line length=0.5
Xspine_b spine end_b b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15 0 clock_line length=0.5

* far lane at a15, the other fifteen lanes as tap loads
Xfar a15 clk clkb rck0 rck0b rck1 rck1b vdd 0 slicer_clock_buffer
Xtap_a01 a01 vdd 0 slicer_clock_tap_load
Xtap_a03 a03 vdd 0 slicer_clock_tap_load
Xtap_a05 a05 vdd 0 slicer_clock_tap_load
Xtap_a07 a07 vdd 0 slicer_clock_tap_load
Xtap_a09 a09 vdd 0 slicer_clock_tap_load
Xtap_a11 a11 vdd 0 slicer_clock_tap_load
Xtap_a13 a13 vdd 0 slicer_clock_tap_load
Xtap_b01 b01 vdd 0 slicer_clock_tap_load
Xtap_b03 b03 vdd 0 slicer_clock_tap_load
Xtap_b05 b05 vdd 0 slicer_clock_tap_load
Xtap_b07 b07 vdd 0 slicer_clock_tap_load
Xtap_b09 b09 vdd 0 slicer_clock_tap_load
Xtap_b11 b11 vdd 0 slicer_clock_tap_load
Xtap_b13 b13 vdd 0 slicer_clock_tap_load
Xtap_b15 b15 vdd 0 slicer_clock_tap_load

* three slicer clock pins per phase and three retimer clock pins per retimer clock
Cclk clk 0 {3*cslicer}
Cclkb clkb 0 {3*cslicer}
Crck0 rck0 0 {3*cretimer}
Crck0b rck0b 0 {3*cretimer}
Crck1 rck1 0 {3*cretimer}
Crck1b rck1b 0 {3*cretimer}

* Hold the first limiter of each RC-CR output during the operating point. Every inverter in the AC-coupled path
* otherwise sits at its own trip point, and the solver does not converge.
.ic v(xquad.q1)=0 v(xquad.i1)=0

.control
let delay = vector(32)
let duty = vector(32)
let failures = 0
let k = 0
while k < 32
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  reset
  echo "rx_delay: phase code $&k"
  tran 1p 1.75n

  * clear the measures, a failed one keeps its old value
  let tpad = -1
  let tq = -1
  let tspine = -1
  let tclk = -1
  let tclkf = -1

  * find the chain of edges from the pad to the far lane
  meas tran vmean avg v(pad) from=0.5n to=1.5n
  meas tran vsupply avg v(vdd) from=0.5n to=1.5n
  let vhalf = vsupply/2
  meas tran tpad when v(pad)=$&vmean rise=1 td=0.9n
  meas tran tq when v(q)=$&vhalf rise=1 td=$&tpad
  meas tran tspine when v(a15)=$&vhalf rise=1 td=$&tq
  meas tran tclk when v(clk)=$&vhalf rise=1 td=$&tspine
  meas tran tclkf when v(clk)=$&vhalf fall=1 td=$&tclk
  if (tpad < 0) | (tq < 0) | (tspine < 0) | (tclk < 0) | (tclkf < 0)
    echo "rx_delay: an edge was not found at code $&k"
    let failures = failures + 1
  end
  let raw = (tclk - tpad)*1e12

  * Unwrap against the previous code. The trim and spine can exceed one clock period at the slow corners, and
  * the edge chain then lands one period early. Steps are far below half a period, so the nearest period is right.
  if k > 0
    let previous = delay[k-1]
    while raw < previous - 125
      let raw = raw + 250
    end
    while raw > previous + 125
      let raw = raw - 250
    end
  end
  let delay[k] = raw
  let duty[k] = (tclkf - tclk - 125e-12)*1e12
  let k = k + 1
end

if failures > 0
  echo "rx_delay: $&failures codes failed, no figures printed"
  quit 1
end

* summarize the sweep
let step_max = -1e9
let reversals = 0
let duty_worst = 0
let k = 0
while k < 32
  let dk = delay[k]
  echo "rx_delay_ps_code$&k = $&dk"
  if abs(duty[k]) > abs(duty_worst)
    let duty_worst = duty[k]
  end
  if k > 0
    let step = delay[k] - delay[k-1]
    if step > step_max
      let step_max = step
    end
    if step < 0
      let reversals = reversals + 1
    end
  end
  let k = k + 1
end
let dmin = vecmin(delay)
let dmax = vecmax(delay)
let drange = delay[31] - delay[0]
echo "rx_delay_min_ps = $&dmin"
echo "rx_delay_max_ps = $&dmax"
echo "rx_delay_range_ps = $&drange"
echo "rx_delay_step_max_ps = $&step_max"
echo "rx_delay_reversals = $&reversals"
echo "rx_clk_duty_error_ps = $&duty_worst"
.endc
.end
