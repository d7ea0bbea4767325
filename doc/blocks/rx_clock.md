# Receive clock path

The forwarded 4 GHz clock reaches the far-end pad as a near-sine of about 0.25 V peak to peak around 0.175 V. `clock_receiver` couples it through 100 fF and 2.5 kΩ into an inverter with 6 kΩ of feedback, so the amplifier biases itself at its trip point and stays linear with a gain of about 1.4. `rccr_quadrature` splits that output into an RC branch (lagging) and a CR branch (leading) of equal time constant (4 kΩ and 9.95 fF, 39.8 ps). The CR branch returns to a replica inverter's trip voltage, so both branches sit at the limiters' trip. Three inverters then limit each branch to rail-to-rail `i` (from CR) and `q` (from RC). Because both branches carry the same capacitor and the same limiter load, the two outputs stay 90° apart for any R and C.

`rx_phase_interpolator` takes both `i` and `q`, so the two outputs carry equal loads, and drives the receive spine at its middle. Each input passes a pass gate (true) and an inverter (complement) with weak cross-coupled aligners, so the four phases i, q, ib and qb come with matched delay. code5 and code4 select a quadrant by four tri-state arms: A and B carry the earlier and later phase of the quadrant, and A' and B' their complements. code3 to code0 move 2^b of sixteen units (1, 2, 4 and 8 fin switches into 160, 80, 40 and 20 kΩ) from arm A to arm B, and every switch has an equal dummy on the other arm, so the arms' loads never change with the code. A second, identical network mixes the complements. Each mixed node is slowed by 25 fF and then 2 kΩ and 6 fF, both mixed waves are AC coupled (20 fF, 15 kΩ) onto a replica of the comparator's trip, and a matched 16-fin pseudo-differential comparator and a 20, 75 and 300 fin driver drive the spine. The 64 codes cover the 250 ps period, so every corner's sampling phase is within reach. The previous block, a delay trim of 31 switched load units, reached only 76 ps at ff_cold and stepped by 4.48 ps at ss_hot, and its results below are kept for reference.

`slicer_clock_buffer` takes one spine tap. After a 4-fin input stage, `clk` comes through two inverters and `clkb` through a pass gate and one inverter, and two cross-coupled inverter pairs align their crossings. A master-slave pass-gate divider clocked by both phases toggles at each fall of `clk` and gives `rck0` and `rck0b`. A pass-gate latch that is open while `clk` is high copies the divider output to `rck1` and `rck1b`, so `rck1` always rises half a clock period after `rck0`, whatever state the divider starts in. `slicer_clock_tap_load` is the 4-fin input stage alone.

`rx_retimer` holds two static master-slave pass-gate flip-flops of its own on the same `d`, one clocked by `ck` and one by `ckb`, each making its own clock complement with a local 2-fin inverter. Each output holds for 500 ps and drives a 1-fin inverter that stands for the D pin of the logic's second flip-flop.

## Pins

| Block | Pin | Polarity and timing | Load it expects |
|---|---|---|---|
| clock_receiver | in | AC coupled, input DC is free | pad node |
| clock_receiver | out | inverted, linear, about 0.35 V peak to peak at 0.34 V | one rccr_quadrature input |
| rccr_quadrature | i, q | rail to rail, `q` lags `i` by about 61 ps at tt | both outputs must carry equal loads, as the interpolator gives them |
| rx_phase_interpolator | i, q | from `rccr_quadrature` | equal input stages on both |
| rx_phase_interpolator | out | delay rises with the code over the 250 ps period | the spine at its middle |
| rx_phase_interpolator | code0 to code5 | code0 is the LSB, code5 and code4 select the quadrant, static CMOS levels | code inverters of 4 fins |
| slicer_clock_buffer | in | `clk` is the inverse of the spine clock, `clkb` follows it | one spine tap |
| slicer_clock_buffer | clk, clkb | even slicers decide on the rise of `clk`, odd ones on the rise of `clkb` | three slicer clock pins each (0.71 fF each) |
| slicer_clock_buffer | rck0, rck0b | 2 GHz, rise about 42 ps and 30 ps after a fall of `clk` at tt | three rx_retimer clock pins each |
| slicer_clock_buffer | rck1, rck1b | 2 GHz, `rck1` rises about 117 ps after `rck0` at tt, so at a rise of `clk` | three rx_retimer clock pins each |
| rx_retimer | q0, q1 | true polarity, `q0` takes `d` on the rise of `ck`, `q1` on the rise of `ckb` | one logic input each |

No block of this path uses kit cells.

Note that the whole receive path is AC coupled and self-biased, so at the operating point every inverter sits at its trip point and ngspice does not converge. Every deck that holds `rccr_quadrature` must hold its first limiters during the operating point, for example `.ic v(xquad.q1)=0 v(xquad.i1)=0` with the instance name of that deck, and a deck with the interpolator must hold its comparator (`k1p` low, `k1n` high) and start its mixing nodes at vdd/2. The hold is released at time zero, and the decks measure from 0.9 ns on.

## Receive delay sweep

`benches/clock/rx_delay_table.sh DIR` runs at the corner of the sign-off environment and writes `DIR/rx_delay.txt`, the delay from the forwarded clock's rise at the far pad to the rise of the even slicer clock for codes 0 to 63, unwrapped. A 3 ns run with every lane load at code 0 gives the spine edges and the delay from the interpolator's pre-driver to `sclk`. A second run, without the tap loads and the slicer clock buffer, steps through every code in one transient with each change timed while arms A and B stand at the same level, holds each code two periods, and measures pad to pre-driver. Code 0 is measured again at the end for the wrap. `tools/clock/rx_phase.cpp` (`clock_rx_phase`) unwraps the delays and prints the figures below, which the clock bench passes on. With `RX_DELAY_STRIDE=4` it simulates every fourth code only and interpolates the rest, says so in the file, and prints no step figures. The model's block runs use that mode.

| Figure | Meaning |
|---|---|
| rx_phase_range_ps | delay at code 63 less delay at code 0 |
| rx_phase_step_max_ps | largest step between neighbouring codes, the wrap from 63 to 0 included |
| rx_phase_reversals | steps whose delay does not rise |
| rx_spine_edge_ps | 10 to 90 % edge at the far end of the spine |
| rx_clk_duty_error_ps | high time of `clk` less 125 ps |

## Block testbenches

The testbenches in `benches/blocks/rx_clock_*.sp` run through `benches/ngrun`. The ones that hold `rx_retimer` also include `kit_cells.spice`, which you must place in the run folder first. It holds the two kit cells from `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp` with their parasitic subcircuits, the device lines renamed from M to N and their `W=` removed, because the OSDI model rejects that parameter.

| Testbench | Cells | What it prints |
|---|---|---|
| rx_clock_quadrature.sp | pad termination clock_receiver rccr_quadrature | pad and receiver swing, gain, pad to `i` delay, `q` after `i` on both edges, duty error of `i` |
| rx_clock_slicer_clock_buffer.sp | slicer_clock_buffer rx_retimer | duty error of `clk`, `clkb` offset, retimer clock timing, in both divider start states |
| rx_clock_rx_retimer.sp | rx_retimer | eight captured bits against the expected ones, for decisions settling 25 ps and 90 ps after the slicer clock, and clock to output delay |
| rx_clock_pin_caps.sp | slicer_clock_tap_load slicer_clock_buffer rx_phase_interpolator rx_retimer | input charge over a full swing divided by VDD for each pin |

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
| rx_clock_rx_retimer | clock to `q0`, with the first cut's kit flip-flops | 48.6 ps |
| rx_clock_pin_caps | slicer_clock_tap_load and slicer_clock_buffer `in` | 0.47 fF |
| rx_clock_pin_caps | the first cut's phase trim `in` | 1.07 fF |
| rx_clock_pin_caps | rx_retimer `ck` (and `ckb`), with the first cut's kit flip-flops | 0.49 fF |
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
| clock_receiver | Cc | 100 fF | coupling corner far below 4 GHz, bias settled within about 1 ns of the clock's arrival | f = 1/(2π Cc Rin) = 640 MHz from Rin alone, near 450 MHz with the amplifier's input |
| clock_receiver | Rin, Rf | 2.5 kΩ, 6 kΩ | output about 0.35 V peak to peak, linear | gain = (Rf/Rin) T/(1+T), Rf/Rin = 2.4, measured 1.4 |
| clock_receiver | Np, Nn | 24, 24 | loop gain T near 5 at 4 GHz into Rf and the RC-CR pair | T = gm (Rf ‖ Z_rccr), Z_rccr = 2.8 kΩ at 4 GHz |
| rccr_quadrature | R, C | 4 kΩ, 9.95 fF | equal amplitudes at 4 GHz | ωRC = 1 |
| rccr_quadrature | first limiter | 2, 2 | gate load a few percent of C | C_gate ≈ 0.045 fF per fin |
| rccr_quadrature | limiter taper | 2, 4, 8 | rail to rail into the trim input | fan-out 2 per stage |
| rx_phase_interpolator | weighting units | 1, 2, 4, 8 fin switches into 160, 80, 40, 20 kΩ, dummies on the other arm | sixteen equal steps of a quadrant, arm load independent of the code | unit = 160 kΩ / 2^b |
| rx_phase_interpolator | comparator | 16, 16 | last step of a quadrant near the others | delay within a few ps over the mixed amplitude |
| rx_phase_interpolator | spine driver | 20, 75, 300 | far-end spine edge at most 40 ps at ss_hot with doubled wires | fan-out 4 |
| slicer_clock_buffer | input stage | 4, 4 | one spine tap, fan-out 4 | |
| slicer_clock_buffer | clk and clkb drivers | 16, 16 | about 10 fF each | edge = 2.2 R C |
| slicer_clock_buffer | clkb pass gate | 4, 4 | same delay as the 6-fin inverter of the clk path | |
| slicer_clock_buffer | latches | pass gates 2, forward 2, keeper 1 | 2 GHz toggle | |
| slicer_clock_buffer | rck drivers | 4, 4 | three flip-flop clock pins | |
| rx_retimer | pass gates, latch inverters and keepers | 1 fin, output inverters 2 fins, local clock inverters 2 fins | 500 ps hold for the logic, race-free with rck0 and rck0b overlapping | |

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
