* Transmit clock tree under the lane drive and time steps
* Run with: benches/ngrun CORNER benches/blocks/tx_clock_cml_steps.sp RUNDIR cml_clock_buffer clock_line c2c c2c_tap_load clock_chain clock_tree
.include header.spice
.include cells.spice

* supplies
Vdd_tx vdd_tx 0 {vdd}
Vdd_cml vdd_cml 0 {vdd}
Vdd_fwd vdd_fwd 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* 2 GHz I and Q as in the lane deck, 0.2 V a side around 0.45 V through 50 ohm, from a start delay
.param start=0
Vip ip_source 0 pulse(0.35 0.55 {start} 25p 25p 225p 500p)
Vin in_source 0 pulse(0.55 0.35 {start} 25p 25p 225p 500p)
Vqp qp_source 0 pulse(0.35 0.55 {start+125p} 25p 25p 225p 500p)
Vqn qn_source 0 pulse(0.55 0.35 {start+125p} 25p 25p 225p 500p)
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50

Xclocks ip in qp qn ck0 ck90 ck180 ck270 rep_ck0 rep_ck90 rep_ck180 rep_ck270
+ vdd_tx vdd_cml vdd_fwd vdd_load 0 clock_tree

* lane deck options
.options klu
.options abstol=1e-11
.options method=gear

.param stop=3n step=5p
.csparam tstop={stop}
.csparam tstep={step}
.csparam vsupply={vdd}

.save v(xclocks.ip_far) v(ck0) v(ck90)

.control
* Start at eight source delays 0.37 ps apart. A stop with a time step too small depends on where the
* steps fall on the clock edges, so one start can pass where another stops.
let stopped = 0
let runs = 0
foreach begin 0 0.37p 0.74p 1.11p 1.48p 1.85p 2.22p 2.59p
  alterparam start = $begin
  reset
  echo "steps: clock tree to $&tstop s from a start of $begin s, largest step $&tstep s"
  tran 1p $&tstop 0 $&tstep uic

  * count the runs that stopped early
  let last = length(time) - 1
  let reached = time[last]
  let runs = runs + 1
  echo "steps: reached $&reached s"
  if reached lt tstop*0.999
    let stopped = stopped + 1
  end
end
echo "stopped_runs = $&stopped"
if runs ne 8
  echo "steps: FAIL, $&runs runs of 8"
  quit 1
end

* far-end swing and edge of I+ over the last two periods of the last start
let stop_time = tstop
let from_time = tstop - 1n
meas tran far_high max v(xclocks.ip_far) from=$&from_time to=$&stop_time
meas tran far_low min v(xclocks.ip_far) from=$&from_time to=$&stop_time
let far_swing = far_high - far_low
let far10 = far_low + 0.1*far_swing
let far90 = far_low + 0.9*far_swing
meas tran far_rise trig v(xclocks.ip_far) val=$&far10 td=$&from_time rise=1 targ v(xclocks.ip_far) val=$&far90 td=$&from_time rise=1
meas tran far_fall trig v(xclocks.ip_far) val=$&far90 td=$&from_time fall=1 targ v(xclocks.ip_far) val=$&far10 td=$&from_time fall=1
let far_rise_ps = far_rise*1e12
let far_fall_ps = far_fall*1e12
let far_swing_mv = far_swing*1e3
echo "far_swing_mv = $&far_swing_mv"
echo "far_rise_ps = $&far_rise_ps"
echo "far_fall_ps = $&far_fall_ps"

* check every measure found its event and no run stopped
if far_rise le 0 or far_fall le 0
  echo "steps: FAIL, an edge was not found"
  quit 1
end
if stopped gt 0
  echo "steps: FAIL, $&stopped runs of 8 stopped early"
  quit 1
end
echo "steps: done"
quit 0
.endc
.end
