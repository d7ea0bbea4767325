# Receive clock path

The forwarded 4 GHz clock reaches the far-end pad as a near-sine of about 0.25 V peak to peak around 0.175 V. `clock_receiver` couples it through 400 fF and 2.5 kΩ into an inverter with 6 kΩ of feedback, so the amplifier biases itself at its trip point and stays linear with a gain of about 1.4. `rccr_quadrature` splits that output into an RC branch (lagging) and a CR branch (leading) of equal time constant (4 kΩ and 9.95 fF, 39.8 ps). The CR branch returns to a replica inverter's trip voltage, so both branches sit at the limiters' trip. Three inverters then limit each branch to rail-to-rail `i` (from CR) and `q` (from RC). Because both branches carry the same capacitor and the same limiter load, the two outputs stay 90° apart for any R and C.

`rx_phase_trim` takes `q` and drives the receive spine at its middle. It has six inverter stages and 31 identical switched load units (a transmission gate into a dummy inverter's gate, grounded while off). Code bit b switches 2^b units, each on its own net, so every unit carries the same wire load. Bits 1 to 4 place half their units on rising and half on falling stages, which keeps the steps even when PMOS and NMOS strength differ. A 24-fin and a 96-fin inverter drive the spine.

`slicer_clock_buffer` takes one spine tap. After a 4-fin input stage, `clk` comes through two inverters and `clkb` through a pass gate and one inverter, and two cross-coupled inverter pairs align their crossings. A master-slave pass-gate divider clocked by both phases toggles at each fall of `clk` and gives `rck0` and `rck0b`. A pass-gate latch that is open while `clk` is high copies the divider output to `rck1` and `rck1b`, so `rck1` always rises half a clock period after `rck0`, whatever state the divider starts in. `slicer_clock_tap_load` is the 4-fin input stage alone.

`rx_retimer` holds two kit flip-flops (`DFFHQNx1_ASAP7_75t_L`) on the same `d`, one clocked by `ck` and one by `ckb`, each followed by a kit inverter (`INVx1_ASAP7_75t_L`). Each output holds for 500 ps.

## Pins

| Block | Pin | Polarity and timing | Load it expects |
|---|---|---|---|
| clock_receiver | in | AC coupled, input DC is free | pad node |
| clock_receiver | out | inverted, linear, about 0.35 V peak to peak at 0.34 V | one rccr_quadrature input |
| rccr_quadrature | i, q | rail to rail, `q` lags `i` by about 61 ps at tt | both outputs must carry equal loads. Put a copy of the trim input stage (8-fin NMOS, 10-fin PMOS inverter) on the output that does not feed the trim |
| rx_phase_trim | in | from `q` | 8-fin NMOS and 10-fin PMOS inverter |
| rx_phase_trim | out | not inverted, delay rises with the code | the spine at its middle |
| rx_phase_trim | code0 to code4 | code0 is the LSB, static CMOS levels | one 1-fin inverter each |
| slicer_clock_buffer | in | `clk` is the inverse of the spine clock, `clkb` follows it | one spine tap |
| slicer_clock_buffer | clk, clkb | even slicers decide on the rise of `clk`, odd ones on the rise of `clkb` | three slicer clock pins each (0.71 fF each) |
| slicer_clock_buffer | rck0, rck0b | 2 GHz, rise about 42 ps and 30 ps after a fall of `clk` at tt | three rx_retimer clock pins each |
| slicer_clock_buffer | rck1, rck1b | 2 GHz, `rck1` rises about 117 ps after `rck0` at tt, so at a rise of `clk` | three rx_retimer clock pins each |
| rx_retimer | q0, q1 | true polarity, `q0` takes `d` on the rise of `ck`, `q1` on the rise of `ckb` | one logic input each |

Kit cells used: `rx_retimer` needs `DFFHQNx1_ASAP7_75t_L` and `INVx1_ASAP7_75t_L` listed beside it in the sign-off configuration. No other block of this path uses kit cells.

Note that the whole receive path is AC coupled and self-biased, so at the operating point every inverter sits at its trip point and ngspice does not converge. Every deck that holds `rccr_quadrature` must hold its first limiters during the operating point, for example `.ic v(xquad.q1)=0 v(xquad.i1)=0` with the instance name of that deck. The hold is released at time zero, and the decks measure from 0.9 ns on.

## Receive delay deck

`benches/clock/rx_delay.sp` runs the path from a 50 Ω source through `pad` and `termination`, `clock_receiver`, `rccr_quadrature`, `rx_phase_trim` and two 0.5 mm `clock_line` halves to the far lane at tap t15 of one half. That lane has a full `slicer_clock_buffer`, and the other 15 lanes sit on the odd taps of both halves as `slicer_clock_tap_load`. The slicer clock pins (0.71 fF each, from the slicer testbench) and the retimer clock pins (0.5 fF each) are bench capacitors, set by the parameters `cslicer` and `cretimer`. The deck sweeps the phase code from 0 to 31, one transient of 1.75 ns per code.

The delay is measured from the pad's rising crossing of its own mean to the rise of `clk` at the far lane, following the edge through `q` and the spine tap. Because `clk` is the inverse of the spine clock, this rise comes from the pad's following fall, and the delay includes that half period.

The deck needs these cells in `cells.spice`: `pad`, `termination`, `clock_receiver`, `rccr_quadrature`, `rx_phase_trim`, `clock_line`, `slicer_clock_buffer` and `slicer_clock_tap_load`. Run it from the repository root with:

```
benches/ngrun tt benches/clock/rx_delay.sp /tmp/rx_delay_tt pad termination clock_receiver rccr_quadrature rx_phase_trim clock_line slicer_clock_buffer slicer_clock_tap_load
```

It prints one `rx_delay_ps_codeN` line per code and then these figures. If any edge is not found, it prints no figures and exits with status 1.

| Figure | Meaning |
|---|---|
| rx_delay_min_ps, rx_delay_max_ps | smallest and largest delay over the 32 codes |
| rx_delay_range_ps | delay at code 31 less delay at code 0 |
| rx_delay_step_max_ps | largest delay increase between neighbouring codes |
| rx_delay_reversals | number of codes whose delay is below the previous code's |
| rx_clk_duty_error_ps | high time of `clk` less 125 ps, the code with the largest magnitude, signed |

## Block testbenches

The testbenches in `benches/blocks/rx_clock_*.sp` run through `benches/ngrun`. The ones that hold `rx_retimer` also include `kit_cells.spice`, which you must place in the run folder first. It holds the two kit cells from `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp` with their parasitic subcircuits, the device lines renamed from M to N and their `W=` removed, because the OSDI model rejects that parameter.

| Testbench | Cells | What it prints |
|---|---|---|
| rx_clock_quadrature.sp | pad termination clock_receiver rccr_quadrature | pad and receiver swing, gain, pad to `i` delay, `q` after `i` on both edges, duty error of `i` |
| rx_clock_slicer_clock_buffer.sp | slicer_clock_buffer rx_retimer | duty error of `clk`, `clkb` offset, retimer clock timing, in both divider start states |
| rx_clock_rx_retimer.sp | rx_retimer | eight captured bits against the expected ones, for decisions settling 25 ps and 90 ps after the slicer clock, and clock to output delay |
| rx_clock_pin_caps.sp | slicer_clock_tap_load slicer_clock_buffer rx_phase_trim rx_retimer | input charge over a full swing divided by VDD for each pin |

## Results

All figures are from the schematic (transistors with estimated wire loads), from `benches/ngrun` runs with wire_scale 1. The receive delay deck takes about 7 to 11 CPU minutes a corner, most of it in the 32 transients.

| Corner | rx_delay_min_ps | rx_delay_max_ps | rx_delay_range_ps | rx_delay_step_max_ps | rx_delay_reversals | rx_clk_duty_error_ps | Code nearest 62.5 ps modulo 125 ps |
|---|---|---|---|---|---|---|---|
| tt | 363.7 | 459.3 | 95.6 | 3.35 | 0 | -2.9 | 24 (436.7 ps) |
| ff_cold | 311.1 | 387.3 | 76.2 | 2.72 | 0 | -1.9 | 1 (313.2 ps) |
| ss_hot | 455.4 | 581.5 | 126.2 | 4.48 | 0 | -5.8 | 27 (565.1 ps) |
| ss_cold | 438.1 | 554.5 | 116.4 | 4.11 | 0 | -4.0 | 0 (438.1 ps) |

The tt row uses the slicer's measured clock pin (0.71 fF). The other corners were run earlier with the 3 fF estimate, which at tt made every delay 5.0 ps longer and the duty error -3.5 ps, with the same range and steps. The doubled-wire runs were not made.

The trim misses its 4 ps step limit at both slow corners. At ss_hot 17 of the 31 steps exceed 4 ps and the largest is 4.48 ps (code 26 to 27), and at ss_cold the largest is 4.11 ps. ff_cold has only 6 ps of range to spare. The trim is monotonic at all four corners. The target of 62.5 ps modulo 125 ps falls inside the range at every corner, but at ff_cold it sits at code 1 and at ss_cold at code 0, so a lane that needs an earlier phase than the far lane is out of reach there.

Block testbenches at tt:

| Testbench | Figure | Value |
|---|---|---|
| rx_clock_quadrature | pad swing | 246 mV peak to peak |
| rx_clock_quadrature | receiver output swing and gain | 343 mV peak to peak, 1.39 |
| rx_clock_quadrature | pad to `i` rise | 23.1 ps |
| rx_clock_quadrature | `q` after `i`, rising and falling | 61.0 ps, 60.9 ps |
| rx_clock_quadrature | duty error of `i` | -1.2 ps |
| rx_clock_slicer_clock_buffer | duty error of `clk` from a 40 ps edge through 100 Ω | -7.1 ps |
| rx_clock_slicer_clock_buffer | `clkb` rise against the midpoint of two `clk` rises | -5.6 ps |
| rx_clock_slicer_clock_buffer | `rck0` and `rck0b` rise after a fall of `clk` | 41.7 ps, 30.3 ps |
| rx_clock_slicer_clock_buffer | `rck1` rise after `rck0` rise, both divider start states | 117.3 ps |
| rx_clock_rx_retimer | captured bits, decisions settling 25 ps and 90 ps after the slicer clock | 16 of 16 correct |
| rx_clock_rx_retimer | clock to `q0` | 48.6 ps |
| rx_clock_pin_caps | slicer_clock_tap_load and slicer_clock_buffer `in` | 0.47 fF |
| rx_clock_pin_caps | rx_phase_trim `in` | 1.07 fF |
| rx_clock_pin_caps | rx_retimer `ck` (and `ckb`) | 0.49 fF |
| rx_clock_pin_caps | rx_retimer `d` | 1.18 fF |

Energy of the path was not measured. The measurement code in the `.control` blocks has no separate known-answer test yet, and the deck's exit with status 1 on a missing edge has not been exercised.

Delay from the pad to the rise of `clk` at the far lane at tt:

| Code | Delay (ps) | Code | Delay (ps) | Code | Delay (ps) | Code | Delay (ps) |
|---|---|---|---|---|---|---|---|
| 0 | 363.7 | 8 | 387.0 | 16 | 411.4 | 24 | 436.7 |
| 1 | 366.4 | 9 | 390.0 | 17 | 414.5 | 25 | 440.0 |
| 2 | 369.3 | 10 | 393.1 | 18 | 417.6 | 26 | 443.1 |
| 3 | 372.1 | 11 | 396.2 | 19 | 420.8 | 27 | 446.4 |
| 4 | 375.0 | 12 | 399.1 | 20 | 423.8 | 28 | 449.5 |
| 5 | 377.8 | 13 | 402.1 | 21 | 426.9 | 29 | 452.8 |
| 6 | 380.9 | 14 | 405.4 | 22 | 430.3 | 30 | 456.0 |
| 7 | 383.8 | 15 | 408.5 | 23 | 433.5 | 31 | 459.3 |

## Sizing basis

| Block | Device | Fins or value | Target | Equation |
|---|---|---|---|---|
| clock_receiver | Cc | 400 fF | coupling corner far below 4 GHz | f = 1/(2π Cc Rin) = 160 MHz |
| clock_receiver | Rin, Rf | 2.5 kΩ, 6 kΩ | output about 0.35 V peak to peak, linear | gain = (Rf/Rin) T/(1+T), Rf/Rin = 2.4, measured 1.4 |
| clock_receiver | Np, Nn | 24, 24 | loop gain T near 5 at 4 GHz into Rf and the RC-CR pair | T = gm (Rf ‖ Z_rccr), Z_rccr = 2.8 kΩ at 4 GHz |
| rccr_quadrature | R, C | 4 kΩ, 9.95 fF | equal amplitudes at 4 GHz | ωRC = 1 |
| rccr_quadrature | first limiter | 2, 2 | gate load a few percent of C | C_gate ≈ 0.045 fF per fin |
| rccr_quadrature | limiter taper | 2, 4, 8 | rail to rail into the trim input | fan-out 2 per stage |
| rx_phase_trim | stage driver | 8 NMOS, 10 PMOS | about 3 ps per unit at tt | step = 0.69 R_drive C_unit |
| rx_phase_trim | unit | gates 5 and 5, load 6 and 6, park 1 | 31 units give at least 70 ps at ff_cold (76.2 ps measured) | range = 31 steps |
| rx_phase_trim | spine driver | 24, 96 | about 190 fF of spine and taps | fan-out 4 |
| slicer_clock_buffer | input stage | 4, 4 | one spine tap, fan-out 4 | |
| slicer_clock_buffer | clk and clkb drivers | 16, 16 | about 10 fF each | edge = 2.2 R C |
| slicer_clock_buffer | clkb pass gate | 4, 4 | same delay as the 6-fin inverter of the clk path | |
| slicer_clock_buffer | latches | pass gates 2, forward 2, keeper 1 | 2 GHz toggle | |
| slicer_clock_buffer | rck drivers | 4, 4 | three flip-flop clock pins | |
| rx_retimer | flip-flops and inverters | DFFHQNx1, INVx1 | 500 ps hold for the logic | |

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
