# Receive clock path

The forwarded 4 GHz clock reaches the far-end pad as a near-sine of about 0.25 V peak to peak around 0.175 V. `clock_receiver` couples it through 100 fF and 2.5 kΩ into an inverter with 6 kΩ of feedback, so the amplifier biases itself at its trip point and stays linear with a gain of about 1.4. `rccr_quadrature` splits that output into an RC branch (lagging) and a CR branch (leading), each of 9.95 fF with 4.05 kΩ and 4 kΩ (about 40 ps). The CR branch returns to `vm`, a replica of the gain stages' trip on 8-fin diodes and 1 pF, so both branches sit at the trip and both return to a node of low impedance at 4 GHz (about 40 Ω). Because both branches carry the same capacitor and the same load, their nodes stay 90° apart for any R and C, but their amplitudes differ by the factor ωRC, which runs from 0.77 at ff_cold to 1.27 at ss_hot. A limiter's delay follows the amplitude of its input, so each branch first passes a gain stage, a 12-fin inverter loaded by a 2-fin diode-connected inverter. It amplifies about six times, stays near linear and holds its output on the limiter trip, so the limiters after it see steep crossings. Two inverters (4 fins, then 8 NMOS fins with 9 PMOS fins on `q` and 10 on `i`) then give rail-to-rail `i` (from CR) and `q` (from RC). The output PMOS fins set the high times of `i` and `q`, which the interpolator passes on to the slicer clock. The RC resistor is 1.25 % above the CR one, because the branch nodes came out about 1 ps short of 62.5 ps at every corner.

`rx_phase_interpolator` takes both `i` and `q`, so the two outputs carry equal loads, and drives the receive spine at its middle. Each input passes a pass gate (true) and an inverter (complement), so the four phases come with matched delay. The split has no cross-coupled aligners, because they shortened the high time of the mixed clock by 3.3 ps at ss_hot. Two levels of 4-fin transmission gates then pick the quadrant: code5 picks the pair of phases and code6 their polarity. Arm A carries the earlier phase of the quadrant and arm B the later one, arms A' and B' carry their complements, and each arm is buffered by an 8-fin and a 32-fin inverter. Every unit of the weighting is a resistor to a mixing node behind a switch that takes arm A when its control is low and arm B when it is high. One network of units mixes A and B into `mixp` and an identical one mixes A' and B' into `mixn`. The units of code0 to code4 and a fixed unit on arm A make up 1024 shares of conductance (8 kΩ in parallel), and two extra units follow code2 and code3 only while code4 is high. The weights are shaped, not binary, because an even weighting gives short steps at the ends of a quadrant and long ones in its middle. They were fitted to the code sweeps at tt and ss_hot:

| Unit | Share of 1024 | Resistor | Switch fins |
|---|---|---|---|
| code0 | 29.0 | 282.5 kΩ | 1 |
| code1 | 59.8 | 137 kΩ | 2 |
| code2 | 110.2 | 74.3 kΩ | 4 |
| code3 | 228.8 | 35.8 kΩ | 8 |
| code4 | 462.8 | 17.7 kΩ | 16 |
| code2 and code4 | 24.7 | 331.7 kΩ | 1 |
| code3 and code4 | 43.8 | 187 kΩ | 2 |
| fixed on arm A | 64.9 | 126.2 kΩ | 2 |

Each mixing node carries 3.3 fF and reaches the comparator through 20 kΩ, so the main pole (about 50 ps at tt, set by the kit's R and C) is followed by one of about 16 ps, which evens the steps further. The nodes swing about 0.45 V peak to peak each. The comparator is DC coupled: two stages of matched 16-fin inverters, each loaded by 8-fin diode-connected and 6-fin cross-coupled inverters, which hold the output common mode at the inverter trip and give a differential gain of about 8 a stage. The crossing therefore depends on `mixp` against `mixn` and not on any single trip point. A 20, 75 and 300 fin chain drives the spine. Its first stage has 22 PMOS fins on 20 NMOS fins, which takes about 1 ps off the high time of `clk` at every corner. While `rst` is high a 4-fin gate pair shorts `mixp` to `mixn`. The block has 178 transistors against 218 in the first cut. Its devices named Ncmp are the comparator's, for the mismatch runs.

`slicer_clock_buffer` takes one spine tap. The input stage (4 PMOS and 5 NMOS fins) drives a trim stage, whose output `a` feeds `clk` through an always-on pass gate and its driver and `clkb` through a pre-driver and its driver. Two cross-coupled inverter pairs align the crossings of the two phases. The trim stage is an inverter of 8 PMOS and 7 NMOS fins with four legs on each side, 1, 2, 4 and 8 fins, each an input device in series with an enable at the rail. A PMOS leg conducts while its bit of `duty3..duty0` is low and an NMOS leg while it is high, so each code step moves one unit of drive from the pull-up of `a` to its pull-down. That reshapes the edges of `a`, and the stages after it turn this into a longer high time of `clk` and a shorter one of `clkb`. Code 8 is the untrimmed setting, and the steps are monotonic by construction. Training sets the code from the even and odd eye centres. A master-slave pass-gate divider toggles at each fall of `clk` and gives `rck0` and `rck0b`. The divider and the `rck1` latch take their clocks `dclk` and `dclkb` from two small inverters driven from nodes `b` and `c`, so their pass gates, whose load follows the divider state, hang on neither `clk` nor `clkb`. A pass-gate latch that is open while `clk` is high copies the divider output to `rck1` and `rck1b`, so `rck1` always rises half a clock period after `rck0`, whatever state the divider starts in. `slicer_clock_tap_load` is the input stage alone.

`rx_retimer` holds two master-slave pass-gate flip-flops of its own on the same `d`, one clocked by `ck` and one by `ckb`, each making its own clock complement with a local 2-fin inverter. Neither latch has a keeper. Each latch holds its node by charge for the 250 ps that it is closed, and the 2-fin output inverter drives `q` for the whole 500 ps. Each output carries 0.09 fF for the D pin of the logic's second flip-flop, the gate of a 1-fin inverter. The pair has 20 transistors, against 40 with keepers and inverter pins.

## Pins

| Block | Pin | Polarity and timing | Load it expects |
|---|---|---|---|
| clock_receiver | in | AC coupled, input DC is free | pad node |
| clock_receiver | out | inverted, linear, about 0.35 V peak to peak at 0.34 V | one rccr_quadrature input |
| rccr_quadrature | i, q | rail to rail, `q` lags `i` by 61.8 ps (rise) and 62.0 ps (fall) at tt | both outputs must carry equal loads, as the interpolator gives them |
| rx_phase_interpolator | i, q | from `rccr_quadrature` | equal input stages on both |
| rx_phase_interpolator | out | delay rises with the code over the 250 ps period | the spine at its middle |
| rx_phase_interpolator | code0 to code6 | code0 is the LSB, code6 and code5 select the quadrant, static CMOS levels | code inverters of 4 fins |
| rx_phase_interpolator | rst | active high, static CMOS level, shorts `mixp` to `mixn` | a 2-fin inverter and a 4-fin gate pair |
| slicer_clock_buffer | in | `clk` is the inverse of the spine clock, `clkb` follows it | one spine tap |
| slicer_clock_buffer | clk, clkb | even slicers decide on the rise of `clk`, odd ones on the rise of `clkb` | three slicer clock pins each (0.71 fF each) |
| slicer_clock_buffer | duty0 to duty3 | static CMOS levels, duty0 is the LSB. Code 8 (duty3 high only) leaves the high time untrimmed, and a higher code lengthens the high time of `clk` | gates only, 2^k fins of each type on bit k |
| slicer_clock_buffer | rck0, rck0b | 2 GHz, rise about 38 ps and 28 ps after a fall of `clk` at tt | three rx_retimer clock pins each |
| slicer_clock_buffer | rck1, rck1b | 2 GHz, `rck1` rises about 111 ps after `rck0` at tt, so at a rise of `clk` | three rx_retimer clock pins each |
| rx_retimer | q0, q1 | true polarity, `q0` takes `d` on the rise of `ck`, `q1` on the rise of `ckb` | one logic input each |

No block of this path uses kit cells.

Note that `clock_receiver` and `rccr_quadrature` are AC coupled and self-biased, so at the operating point their inverters sit at their trip points. A deck that holds `rccr_quadrature` should hold its gain stage outputs during the operating point, for example `.ic v(xquad.q1)=0 v(xquad.i1)=0` with the instance name of that deck. The interpolator is DC coupled from its inputs to the spine and needs no hold. Without any hold the operating point of the whole path still converged in the start-up runs, with gmin stepping.

## Receive delay sweep

`benches/clock/rx_delay_table.sh DIR` runs at the corner of the sign-off environment and writes `DIR/rx_delay.txt`, the delay from the forwarded clock's rise at the far pad to the rise of the even slicer clock for codes 0 to 127, unwrapped. A 3 ns run with every lane load at code 0 gives the spine edges, the delay from the interpolator's pre-driver to `sclk`, and `q` after `i` on both edges. It drives any duty trim pins of `slicer_clock_buffer` at the trim's middle code. A second run, without the tap loads and the slicer clock buffer, steps through every code in one transient and measures pad to pre-driver on the last rise of each hold. Each code is held two periods, and its weight bits change 205 ps after arm A rises, while arms A and B are both low. At a quadrant change the weight bits first put every unit on arm A, and the quadrant bits follow 265 ps later, when the old and the new arm A are both low. The last code of a quadrant is measured a period before its end and the first code of a quadrant after two more periods. Code 0 is measured again at the end for the wrap. `tools/clock/rx_phase.cpp` (`clock_rx_phase`) unwraps the delays and prints the figures below, which the clock bench passes on. With `RX_DELAY_STRIDE=4` it simulates every fourth code only and interpolates the rest, says so in the file, and prints no step figures. The model's block runs use that mode.

The table has a comment line for each note and then one row per code, `code delay_s`, for codes 0 to 127 (`# code delay_s` names the columns). With a stride, a comment line says which codes were simulated.

| Figure | Meaning | Limit |
|---|---|---|
| rx_delay_code0_ps | delay at code 0 | |
| rx_phase_range_ps | delay at code 127 less delay at code 0 | 246 to 254 ps |
| rx_phase_step_max_ps | largest step between neighbouring codes, the wrap from 127 to 0 included | 4 ps |
| rx_phase_step_min_ps | smallest such step | |
| rx_phase_reversals | steps whose delay does not rise | 0 |
| rx_spine_edge_ps | 10 to 90 % edge at the far end of the spine | 40 ps |
| rx_clk_duty_error_ps | high time of `clk` less 125 ps, the worst code | |
| rx_iq_spacing_ps | `q` after `i` on the rise or the fall, whichever is farther from 62.5 ps | 62.5 ± 1 ps |

## Sampling clock high time

`benches/clock/sampling.sh DIR` runs at the corner of the sign-off environment, and the clock bench calls it after the receive sweep. It drives the path as the lane does: the forwarded clock into the pad and termination, `clock_receiver`, `rccr_quadrature`, the interpolator, the spine with its tap loads, and the data lane's `slicer_clock_buffer` at the far end. The slicer and retimer clock pins are capacitors of the charge that a short pin run measures at the same corner. Two interpolator codes are run, one in the middle of a quadrant, where the mixing nodes cross with the smallest slope, and the first code of a quadrant.

For each code a nominal run settles the path for 3 ns at trim code 8 and times two periods of `clk`. It keeps every node voltage 15 ps before the crossing of `mixp` and `mixn` that makes the next rise of `clk`. Each trial then starts from that state, with the forwarded clock's phase carried over, and runs for one high phase (about 0.3 ns), so both edges it times come from comparator decisions made with the trial's own devices. Nominal trials at trim codes 0 and 15 give the step. For each of 24 seeds, every device of the slicer clock buffer and every comparator device of the interpolator gets `delvtrand` drawn with σ = 25 mV/√nfin. The trim search starts at code 8, jumps by the predicted number of steps and then moves one code at a time. It stops when the code is at the end of the range or when a measured neighbour lies on the other side of 125 ps. It does not stop within half a mean step of 125 ps, because the steps are uneven and the next code can be the nearer one.

`tools/clock/sampling.cpp` (`clock_sampling`) draws the shifts and judges the edges. Its draw uses the standard's 32-bit Mersenne Twister seeded with the seed number, so every platform draws the same shifts. Its judge takes each seed's code nearest 125 ps and refuses a seed whose search did not show that code to be the nearest. The mismatched devices are chosen by two patterns at the top of the script: every device of the buffer, and the interpolator's devices named Ncmp. An interpolator without the `rst` port is the first cut, and its gain stages k1 and k2 with their keepers stand in for the comparator there. `DIR/sampling.log` holds every seed's draw and the per-seed table.

| Figure | Meaning | Limit |
|---|---|---|
| sampling_high_time_ps | high time of `clk` at the slicer pins with no mismatch and trim code 8, the code farther from 125 ps | 125 ± 2 ps |
| sampling_high_time_worst_ps | high time of the seed farthest from 125 ps after its trim, over both codes | 125 ± 4 ps |
| sampling_high_time_mid_ps, sampling_high_time_end_ps | the nominal high time at each code | |
| sampling_high_time_worst_mid_ps, sampling_high_time_worst_end_ps | the worst seed at each code | |

## Block testbenches

The testbenches in `benches/blocks/rx_clock_*.sp` run through `benches/ngrun`. The retimer and pin-charge testbenches also include `kit_cells.spice`, which you must place in the run folder first. It holds the two kit cells from `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp` with their parasitic subcircuits, the device lines renamed from M to N and their `W=` removed, because the OSDI model rejects that parameter.

| Testbench | Cells | What it prints |
|---|---|---|
| rx_clock_quadrature.sp | pad termination clock_receiver rccr_quadrature | pad and receiver swing, gain, pad to `i` delay, `q` after `i` on both edges, duty error of `i`, with the interpolator's input stage as the load |
| rx_clock_slicer_clock_buffer.sp | slicer_clock_buffer rx_retimer | at trim code 8 and in both divider start states, the duty error and alternation of `clk`, the period alternation of `clk` and `clkb`, the `clkb` offset and the retimer clock timing. Then the high time of `clk` at each trim code, with the smallest and largest step, the reversals and the reach from code 8 |
| rx_clock_rx_retimer.sp | rx_retimer | sixteen samples of the eight captured bits against the expected ones (200 ps after each clock rise and again 10 ps before the next clock edge starts), for decisions settling 25 ps and 90 ps after the slicer clock, the largest droop of an output over its hold, and clock to output delay. It exits with status 1 on a wrong sample or a missing edge |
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

The phase interpolator's code sweep (`rx_delay_table.sh`, schematic, wire_scale 1):

| Corner | rx_delay_code0_ps | rx_phase_range_ps | rx_phase_step_max_ps | rx_phase_step_min_ps | rx_phase_reversals | rx_spine_edge_ps | rx_clk_duty_error_ps | `q` after `i`, rise and fall | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 222.75 | 246.81 | 3.19 | 1.28 | 0 | 23.79 | 1.89 | 61.55, 62.15 ps | 230 s |
| ss_hot | 299.06 | 247.05 | 3.41 | 1.09 | 0 | 36.47 | -3.40 | 63.38, 65.33 ps | 218 s |
| ss_cold | 285.03 | 247.08 | 3.32 | 1.16 | 0 | 31.45 | 2.51 | 63.81, 65.40 ps | 257 s |
| ff_cold | 419.59 | 246.94 | 3.07 | 1.34 | 0 | 17.03 | 2.11 | 59.98, 59.93 ps | 259 s |

At ff_cold `i` now rises about 3 ps before the pad crossing, so the sweep's traced chain takes the next edge of `i` and rx_delay_code0_ps comes out one period long (169.6 ps plus 250 ps).

The steps are longest at the code2 carries of the upper half of a quadrant and at the step into the next quadrant. The four quadrants span 57.9 to 65.9 ps at ss_hot (60.8 to 65.1 ps at tt), because `i` and `q` are not exactly in quadrature. The high time of `clk` still moves with the code, because each quadrant mixes its own pair of phases, and each pair brings the high time of `i` or `q` together with the split's own error. Over the codes it runs from 123.5 to 126.9 ps at tt and from 121.6 to 127.6 ps at ss_hot. The duty trim of `slicer_clock_buffer` must therefore be set again after a change of the phase code.

`q` after `i` meets 62.5 ± 1 ps at tt only. The branch nodes `lag` and `lead` are 61.2 to 62.4 ps apart at tt, ss_hot and ff_cold, and the gain stages took 1 to 2 ps out of the spread that the branch amplitudes give. The limiters still add 2 to 3 ps at ss_hot and take about 1.4 ps at ff_cold, and at ss_hot the fall comes 2 ps later than the rise, because `q` is 2 ps longer high than `i` there. An RC-CR whose outputs have equal amplitudes by construction, such as a second polyphase stage fed with an inverted branch, has not been tried.

Start-up was checked in a deck of the whole receive clock path (pad, termination, receiver, RC-CR, interpolator, spine with its tap loads, slicer clock buffer) driven by the forwarded clock from time zero, with `rst` high for the first nanosecond and no `.ic` line. With the gain stages in `rccr_quadrature` the rise of `sclk` settles within 1 ps from 1.55 ns at ss_hot. Before them, it stayed within 1 ps of its final phase from 1.24 ns at tt, 1.43 ns at ff_cold, 1.57 ns at ss_cold, 1.58 ns at ss_hot, and 1.59 and 1.60 ns at ss_cold and ss_hot with doubled wires. Note that `rst` does not stop the clock, because an estimated tenth of the swing is left between the shorted nodes, so the clock toggles from about 0.35 ns on.


Block testbenches at tt:

| Testbench | Figure | Value |
|---|---|---|
| rx_clock_quadrature | pad swing | 246 mV peak to peak |
| rx_clock_quadrature | receiver output swing and gain | 342 mV peak to peak, 1.39 |
| rx_clock_quadrature | pad to `i` rise | 10.7 ps (-2.5 ps at ff_cold) |
| rx_clock_quadrature | `q` after `i`, rising and falling | 61.8 ps, 62.0 ps (63.8 and 65.0 ps at ss_hot, 60.0 and 59.9 ps at ff_cold) |
| rx_clock_quadrature | duty error of `i` | -0.5 ps (-1.4 ps at ss_hot) |
| rx_clock_slicer_clock_buffer | duty error of `clk` at trim code 8, from a 40 ps edge through 100 Ω | +0.07 ps |
| rx_clock_slicer_clock_buffer | `clkb` rise against the midpoint of two `clk` rises | 0.48 ps and 0.46 ps |
| rx_clock_slicer_clock_buffer | `rck0` and `rck0b` rise after a fall of `clk` | 35.1 ps, 24.3 ps |
| rx_clock_slicer_clock_buffer | `rck1` rise after `rck0` rise, both divider start states | 110.2 ps, 110.3 ps |
| rx_clock_slicer_clock_buffer | period alternation of `clk` and `clkb` | 0.04 ps, 0.03 ps (0.39 and 0.38 ps with the divider on `clk` and `clkb`) |
| rx_clock_rx_retimer | captured bits, decisions settling 25 ps and 90 ps after the slicer clock | 16 of 16 correct |
| rx_clock_rx_retimer | clock to `q0`, with the first cut's kit flip-flops | 48.6 ps |
| rx_clock_pin_caps | slicer_clock_tap_load and slicer_clock_buffer `in` | 0.47 fF (0.53 fF over a whole 40 ps edge, which the lane deck uses) |
| rx_clock_pin_caps | the first cut's phase trim `in` | 1.07 fF |
| rx_clock_pin_caps | rx_retimer `ck` (and `ckb`), with the first cut's kit flip-flops | 0.49 fF |
| rx_clock_pin_caps | rx_retimer `d` | 1.18 fF |

The retimer without keepers gives the figures below in `rx_clock_rx_retimer.sp`. Every sample was correct at every corner, also with `ckb` moved 15 ps earlier, so that it overlaps `ck` by 15 to 30 ps at both edges. The output droop is that of `q`, which the output inverter drives, between 200 ps after a clock rise and 10 ps before the next edge starts.

| Corner | Clock to `q0` | Largest droop of an output | Clock to `q0` with keepers |
|---|---|---|---|
| tt | 23.7 ps | 0.001 mV | 28.2 ps |
| ss_hot | 31.3 ps | 0.015 mV | 37.5 ps |
| ss_cold | 30.2 ps | 0.001 mV | |
| ff_cold | 18.6 ps | 0.0005 mV | |

Measured as in `rx_clock_pin_caps.sp` at tt, the retimer's `ck` pin takes 0.28 fF (0.32 fF with keepers) and its `d` pin 1.21 fF (1.49 fF with keepers).

The slicer clock buffer testbench at every corner, at trim code 8 and over the trim sweep (schematic, wire_scale 1):

| Corner | clk duty error | clkb offset | Smallest and largest trim step | Reach from code 8 | rck1 after rck0 |
|---|---|---|---|---|---|
| tt | +0.07 ps | +0.48 ps | 0.99, 1.58 ps | -9.60, +9.06 ps | 110.2 ps |
| ss_hot | +1.78 ps | +2.19 ps | 1.36, 2.35 ps | -13.22, +13.30 ps | 102.0 ps |
| ss_cold | +0.87 ps | +0.78 ps | 1.15, 1.85 ps | -11.36, +10.73 ps | 105.9 ps |
| ff_cold | -1.04 ps | -0.98 ps | 0.73, 1.11 ps | -7.06, +6.42 ps | 115.3 ps |

The tt and ss_hot rows are of the buffer with the divider on its own clocks. The ss_cold and ff_cold rows are of the buffer before that change and were not run again. Every corner is monotonic. The trim reaches ±8 ps at tt and both slow corners but only -7.1 and +6.4 ps at ff_cold, where the edges of node `a` are fastest. Its steps exceed 1.5 ps at the slow corners, so a seed there is trimmed to within about 1.1 ps instead of 0.7 ps.

The sampling part of the clock bench at tt, with the first-cut interpolator (schematic, one run of `sampling.sh` on the tree's cells):

| Figure | Value |
|---|---|
| sampling_high_time_mid_ps (code 8) | 128.93 ps |
| sampling_high_time_end_ps (code 0) | 127.06 ps |
| sampling_high_time_worst_ps | 104.52 ps |

The spine at the buffer input is already 128.0 ps low at code 8, so the buffer adds only 0.9 ps. The first-cut comparator spreads the untrimmed high time over 96 to 149 ps, far beyond the trim. With mismatch on the buffer alone the untrimmed high time spreads over 126.7 to 130.2 ps and every seed trims to within 0.6 ps of 125 ps. The whole part took 163 CPU seconds.

With the gain stages in `rccr_quadrature` and the split without aligners, the same part gives the figures below (schematic, mid code 16 and end code 0, 24 seeds each). It took 169 CPU seconds at tt and 159 at ss_hot.

| Corner | sampling_high_time_mid_ps | sampling_high_time_end_ps | sampling_high_time_ps | sampling_high_time_worst_ps |
|---|---|---|---|---|
| tt | 126.69 | 126.63 | 126.69 | 125.56 |
| ss_hot | 125.78 | 124.81 | 125.78 | 123.94 |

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
| rccr_quadrature | R, C | 4 kΩ (CR) and 4.05 kΩ (RC), 9.95 fF | equal amplitudes at 4 GHz, the branch nodes 62.5 ps apart | ωRC = 1 |
| rccr_quadrature | gain stage | 12, 12 with a 2, 2 diode load | gain of about 6, gate load about a tenth of C | gain = g_in / g_diode, C_gate ≈ 0.045 fF per fin |
| rccr_quadrature | limiters | 4, 4, then 8 NMOS with 9 (`q`) and 10 (`i`) PMOS | rail to rail into the interpolator input, high times of `i` and `q` near 124 ps | PMOS fins by simulation |
| rccr_quadrature | bias replica | 8, 8 and 1 pF | CR branch returned to a low impedance at 4 GHz, settled within about 0.6 ns | Z = 1/(ωC) = 40 Ω, τ = C / (g_m,n + g_m,p) |
| rx_phase_interpolator | weighting units | shares of 1024 as tabled above, 8 kΩ in parallel | 32 steps of a quadrant of at most 4 ps at every corner | R = 8 kΩ × 1024 / share, switch fins = share / 29 |
| rx_phase_interpolator | mixing poles | 3.3 fF on each node, 20 kΩ into the comparator | main pole of 40 to 66 ps over corners, a second of about 16 ps | τ ≈ 8 kΩ × (3.3 fF + wire) plus the comparator input |
| rx_phase_interpolator | comparator | inputs 16, diode loads 8, cross-coupled loads 6 | output common mode at the trip, no latching | differential gain g_in / (g_diode − g_cross) = 16 / 2 |
| rx_phase_interpolator | spine driver | 20 (22 PMOS), 75, 300 | far-end spine edge at most 40 ps at ss_hot with doubled wires | fan-out 4 |
| slicer_clock_buffer | input stage | 4, 5 | one spine tap, code-8 high time centred over the corners | |
| slicer_clock_buffer | trim stage | 8, 7 fixed, legs 1, 2, 4, 8 a side with equal enables | steps of about 1 to 1.5 ps at tt, monotonic, the extra PMOS fin centres code 8 over the corners | fixed pair about as strong as the legs together |
| slicer_clock_buffer | clk and clkb drivers | 10, 8 | about 4 fF each (three 0.71 fF slicer pins, divider and aligner gates), 22 ps edge | edge = 2.2 R C, PMOS 1.25 times the NMOS |
| slicer_clock_buffer | clkb pre-driver | 4, 3 | fan-out 3 into the driver | |
| slicer_clock_buffer | clk pass gate | 4, 4 | same delay as the clkb pre-driver | |
| slicer_clock_buffer | latches | pass gates 2, forward 2, keeper 1 | 2 GHz toggle | |
| slicer_clock_buffer | divider clock inverters | 4, 3 | twelve pass-gate fins, kept off the slicer clock pins | |
| slicer_clock_buffer | rck drivers | 4, 4 | three flip-flop clock pins | |
| rx_retimer | pass gates and latch inverters | 1 fin, output inverters 2 fins, local clock inverters 2 fins | 500 ps hold for the logic, race-free with rck0 and rck0b overlapping | |

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
