slicer clock buffer testbench
.include header.spice
.include cells.spice
.include kit_cells.spice

.param start=0
.param tslicer=3f

* supply and spine-like clock
Vdd vdd 0 {vdd}
Vsp sp 0 PULSE(0 {vdd} 100p 40p 40p 85p 250p)
Rsp sp in 100

* block
Xb in clk clkb rck0 rck0b rck1 rck1b vdd 0 slicer_clock_buffer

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

.ic v(xb.s1)={start*vdd}

.control
let failures = 0
foreach s 0 1
  alterparam start = $s
  reset
  echo "slicer_clock_buffer: divider start state $s"
  tran 1p 2.5n
  meas tran vsupply avg v(vdd) from=1n to=2n
  let vh = vsupply/2

  * clear the measures, a failed one keeps its old value
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tbr = -1
  let t0r = -1
  let t0br = -1
  let t1r = -1

  * time clk, clkb and the retimer clocks
  meas tran tr1 when v(clk)=$&vh rise=1 td=1.5n
  meas tran tf1 when v(clk)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk)=$&vh rise=1 td=$&tf1
  meas tran tbr when v(clkb)=$&vh rise=1 td=$&tr1
  meas tran t0r when v(rck0)=$&vh rise=1 td=$&tr1
  meas tran t0br when v(rck0b)=$&vh rise=1 td=$&tr1
  meas tran t1r when v(rck1)=$&vh rise=1 td=$&t0r
  if (tr1 < 0) | (tf1 < 0) | (tr2 < 0) | (tbr < 0) | (t0r < 0) | (t0br < 0) | (t1r < 0)
    echo "slicer_clock_buffer: a measure found no edge"
    let failures = failures + 1
  end
  let period = tr2 - tr1
  let duty = (tf1 - tr1 - period/2)*1e12
  let clkb_offset = (tbr - tr1 - period/2)*1e12
  let rck0_after_fall = ((t0r - tf1) - period*floor((t0r - tf1)/period))*1e12
  let rck0b_after_fall = ((t0br - tf1) - period*floor((t0br - tf1)/period))*1e12
  let rck1_after_rck0 = (t1r - t0r)*1e12
  let period_ps = period*1e12
  echo "clk_period_ps = $&period_ps"
  print duty clkb_offset rck0_after_fall rck0b_after_fall rck1_after_rck0

  * rck1 must rise half a clock period after rck0 in either start state
  if (rck1_after_rck0 < 100) | (rck1_after_rck0 > 175)
    echo "slicer_clock_buffer: rck1 does not follow rck0 by half a clock period"
    let failures = failures + 1
  end
end
echo "clk_duty_error_ps = $&duty"
echo "failures = $&failures"
.endc
.end
