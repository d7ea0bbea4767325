slicer clock buffer testbench
.include header.spice
.include cells.spice

.param start=0
.param sweep=0
.param tslicer=0.71f

* supply and spine-like clock
Vdd vdd 0 {vdd}
Vsp sp 0 PULSE(0 {vdd} 100p 40p 40p 85p 250p)
Rsp sp in 100

* Hold the trim at code 8, or step it through codes 0 to 15 with each code held two periods. Each step
* comes about 20 ps after a rise of clk and first acts on the fall after it, and the next full period
* is measured.
Vd0 duty0 0 PWL(0 0 2.31n 0 2.32n {sweep*vdd} 2.81n {sweep*vdd} 2.82n 0 3.31n 0 3.32n {sweep*vdd}
+ 3.81n {sweep*vdd} 3.82n 0 4.31n 0 4.32n {sweep*vdd} 4.81n {sweep*vdd} 4.82n 0 5.31n 0 5.32n
+ {sweep*vdd} 5.81n {sweep*vdd} 5.82n 0 6.31n 0 6.32n {sweep*vdd} 6.81n {sweep*vdd} 6.82n 0 7.31n 0
+ 7.32n {sweep*vdd} 7.81n {sweep*vdd} 7.82n 0 8.31n 0 8.32n {sweep*vdd} 8.81n {sweep*vdd} 8.82n 0
+ 9.31n 0 9.32n {sweep*vdd})
Vd1 duty1 0 PWL(0 0 2.81n 0 2.82n {sweep*vdd} 3.81n {sweep*vdd} 3.82n 0 4.81n 0 4.82n {sweep*vdd}
+ 5.81n {sweep*vdd} 5.82n 0 6.81n 0 6.82n {sweep*vdd} 7.81n {sweep*vdd} 7.82n 0 8.81n 0 8.82n
+ {sweep*vdd})
Vd2 duty2 0 PWL(0 0 3.81n 0 3.82n {sweep*vdd} 5.81n {sweep*vdd} 5.82n 0 7.81n 0 7.82n {sweep*vdd})
Vd3 duty3 0 PWL(0 {(1-sweep)*vdd} 5.81n {(1-sweep)*vdd} 5.82n {vdd})

* block
Xb in clk clkb rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3 vdd 0 slicer_clock_buffer

* slicer clock pins, three per phase
Ck1 clk 0 {tslicer}
Ck2 clk 0 {tslicer}
Ck3 clk 0 {tslicer}
Cb1 clkb 0 {tslicer}
Cb2 clkb 0 {tslicer}
Cb3 clkb 0 {tslicer}

* retimers, three per clock pair
Vd d 0 PULSE(0 {vdd} 140p 15p 15p 235p 500p)
Rd d dd 200
Xr0a dd rck0 rck0b e0a e1a vdd 0 rx_retimer
Xr0b dd rck0 rck0b e0b e1b vdd 0 rx_retimer
Xr0c dd rck0 rck0b e0c e1c vdd 0 rx_retimer
Xr1a dd rck1 rck1b o0a o1a vdd 0 rx_retimer
Xr1b dd rck1 rck1b o0b o1b vdd 0 rx_retimer
Xr1c dd rck1 rck1b o0c o1c vdd 0 rx_retimer

.ic v(xb.s1)={start*vdd} v(xb.s2)={(1-start)*vdd}

.control
let failures = 0
let period_alternation = 0
let clkb_worst = 0
foreach s 0 1
  alterparam start = $s
  alterparam sweep = 0
  reset
  echo "slicer_clock_buffer: divider start state $s, trim code 8"
  tran 1p 2.5n
  meas tran vsupply avg v(vdd) from=1n to=2n
  let vh = vsupply/2

  * clear the measures, a failed one keeps its old value
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tf2 = -1
  let tr3 = -1
  let tf3 = -1
  let tbr = -1
  let tbr2 = -1
  let tbr3 = -1
  let t0r = -1
  let t0br = -1
  let t1r = -1

  * time clk, clkb and the retimer clocks
  meas tran tr1 when v(clk)=$&vh rise=1 td=1.5n
  meas tran tf1 when v(clk)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk)=$&vh rise=1 td=$&tf1
  meas tran tf2 when v(clk)=$&vh fall=1 td=$&tr2
  meas tran tr3 when v(clk)=$&vh rise=1 td=$&tf2
  meas tran tf3 when v(clk)=$&vh fall=1 td=$&tr3
  meas tran tbr when v(clkb)=$&vh rise=1 td=$&tr1
  meas tran tbr2 when v(clkb)=$&vh rise=1 td=$&tbr
  meas tran tbr3 when v(clkb)=$&vh rise=1 td=$&tbr2
  meas tran t0r when v(rck0)=$&vh rise=1 td=$&tr1
  meas tran t0br when v(rck0b)=$&vh rise=1 td=$&tr1
  meas tran t1r when v(rck1)=$&vh rise=1 td=$&t0r
  if (tr1 < 0) | (tf1 < 0) | (tr2 < 0) | (tf2 < 0) | (tr3 < 0) | (tf3 < 0) | (tbr < 0) | (tbr2 < 0) | (tbr3 < 0) | (t0r < 0) | (t0br < 0) | (t1r < 0)
    echo "slicer_clock_buffer: a measure found no edge"
    let failures = failures + 1
  end

  * average two periods, so the divider's alternation drops out
  let period = (tr3 - tr1)/2
  let duty = ((tf1 - tr1) + (tf2 - tr2))/2*1e12 - 125
  let alternation = ((tf1 - tr1) - (tf2 - tr2))/2*1e12
  let clkb_offset = (tbr - tr1 - (tr2 - tr1)/2)*1e12

  * Consecutive periods differ when the divider loads the clock pins by its state.
  let rise_alternation = abs((tr2 - tr1) - (tr3 - tr2))*1e12
  let fall_alternation = abs((tf2 - tf1) - (tf3 - tf2))*1e12
  let clkb_alternation = abs((tbr2 - tbr) - (tbr3 - tbr2))*1e12
  if rise_alternation > period_alternation
    let period_alternation = rise_alternation
  end
  if fall_alternation > period_alternation
    let period_alternation = fall_alternation
  end
  if clkb_alternation > clkb_worst
    let clkb_worst = clkb_alternation
  end
  let rck0_after_fall = ((t0r - tf1) - period*floor((t0r - tf1)/period))*1e12
  let rck0b_after_fall = ((t0br - tf1) - period*floor((t0br - tf1)/period))*1e12
  let rck1_after_rck0 = (t1r - t0r)*1e12
  let period_ps = period*1e12
  echo "clk_period_ps = $&period_ps"
  print duty alternation rise_alternation fall_alternation clkb_alternation clkb_offset rck0_after_fall rck0b_after_fall rck1_after_rck0

  * rck1 must rise half a clock period after rck0 in either start state
  if (rck1_after_rck0 < 100) | (rck1_after_rck0 > 175)
    echo "slicer_clock_buffer: rck1 does not follow rck0 by half a clock period"
    let failures = failures + 1
  end
end
echo "clk_duty_error_ps = $&duty"
echo "clk_alternation_ps = $&alternation"
echo "clk_period_alternation_ps = $&period_alternation"
echo "clkb_period_alternation_ps = $&clkb_worst"

* sweep the trim over its 16 codes, one high time each at the same divider state
alterparam start = 0
alterparam sweep = 1
reset
echo "slicer_clock_buffer: trim sweep"
tran 1p 9.75n
meas tran vsupply avg v(vdd) from=1n to=2n
let vh = vsupply/2
let high = vector(16)
let code = 0
while code < 16
  let ta = -1
  let tb = -1
  let tstart = 1.91n + code*500p
  meas tran ta when v(clk)=$&vh rise=1 td=$&tstart
  meas tran tb when v(clk)=$&vh fall=1 td=$&ta
  if (ta < 0) | (tb < 0)
    echo "slicer_clock_buffer: trim code $&code found no edge"
    let failures = failures + 1
  end
  let high[code] = (tb - ta)*1e12
  let value = high[code]
  echo "trim_code $&code high_ps $&value"
  let code = code + 1
end

* steps, reversals and reach from code 8
let step_min = 1000
let step_max = -1000
let reversals = 0
let code = 1
while code < 16
  let step = high[code] - high[code - 1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  if step <= 0
    let reversals = reversals + 1
  end
  let code = code + 1
end
let reach_down = high[0] - high[8]
let reach_up = high[15] - high[8]
echo "trim_step_min_ps = $&step_min"
echo "trim_step_max_ps = $&step_max"
echo "trim_reversals = $&reversals"
echo "trim_reach_down_ps = $&reach_down"
echo "trim_reach_up_ps = $&reach_up"
echo "failures = $&failures"
.endc
.end
