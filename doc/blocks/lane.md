# Lane

The lane levels join the leaf blocks into one transistor lane that carries a PAM4 PRBS7 from the mux data pins through the transmit pad, the package channel and the far-end pad to the retimed slicer decisions. Three level files hold it. `circuits/clock_tree.sp` carries the bench's I and Q clocks from the two shared CML buffers over the four 1 mm transmit lines to the lane's converters and chains at the far end (ck0 to ck270) and to the replica's converters and chains at the middle tap t08 (rck0 to rck270). `circuits/rx_lane.sp` is the far-end data pad and termination, the threshold DAC, the six slicers, the slicer clock buffer and the six retimers. `circuits/lane.sp` joins the clock tree, `tx_lane_merged`, the forwarded clock (two replica muxes, `tx_clock_driver`, far-end pad and termination, clock receiver, RC-CR, phase interpolator and the receive spine) and `rx_lane`. The channels are bench parts and sit outside `lane`.

## Connections

| Net | Source | Load |
|---|---|---|
| ck0, ck90, ck180, ck270 | lane chains on the far-end converters (I outp, Q outp, I outn, Q outn) | four mux4 of `tx_lane`, plus the 2-fin `logic_clock_inverter` on ck0 (the logic clock buffer, with 2 fF behind it) and its 0.237 fF input charge as a capacitor on each other phase |
| rep_ck0 to rep_ck270 | replica chains on the converters at tap t08 (clock_tree outputs rck0 to rck270) | the two replica mux4 |
| other taps of the transmit lines | | one `c2c_tap_load` per line pair at t01 to t07 and t09 to t15 |
| fwd_msb | replica mux `Xrep_mux_msb`, pattern 1010 | the msb pin of `tx_clock_driver` (the MSB legs of its 48 slices), the load of the MSB data mux |
| fwd_lsb | replica mux `Xrep_mux_lsb`, pattern 1010 | the lsb pin of `tx_clock_driver` (the LSB legs of its 48 slices), the load of the LSB data mux |
| spine_mid | `rx_phase_interpolator`, fed from both outputs of `rccr_quadrature` | two 0.5 mm `clock_line` halves |
| spine taps | | 0.53 fF at the even taps of both halves and at the far end of half a, 15 in all, the charge that the input stage of another lane's slicer clock buffer draws over a full spine edge |
| spine_b_far | | `rx_lane` (the simulated lane) |

The lane's data driver is `tx_driver_merged`: the lane carries no mismatch, so the slices with equal codes are one instance each, and the driver bench shows it gives the levels and de-emphasis of `tx_driver` within 0.031 mV and 0.0004 dB.

Slicer 2k decides threshold k on `clk` and slicer 2k+1 on `clkb`. The retimed stream `d<k><e|o><0|1>` is threshold k of the even (e) or odd (o) slicer, taken by the retimer output q0 or q1.

| Stream | Retimer clock |
|---|---|
| d\<k\>e0 | rck0 |
| d\<k\>e1 | rck0b |
| d\<k\>o0 | rck1 |
| d\<k\>o1 | rck1b |

## Supply groups

`lane` has one supply pin per energy group. `tx_lane` has a single supply pin, so the lane's four muxes draw from the driver's group.

| Pin | Blocks | Weight in the energy figure |
|---|---|---|
| vdd_tx | lane converters and chains, logic clock buffer | 1 |
| vdd_drv | `tx_lane` (four mux4, driver, the termination's current) | 1 |
| vdd_rx | `rx_lane` | 1 |
| vdd_cml | both CML buffers | 1/16 |
| vdd_fwd | replica muxes, converters and chains, forwarded-clock driver, clock receiver, RC-CR, phase interpolator and spine driver | 1/16 |
| vdd_load | transmit line tap loads that stand for the other 15 lanes | 0 |

## Lane testbench

`benches/lane.sh` is the sign-off command bench. Run it from the project root with the `SIGNOFF_` variables set. It needs the lane programs and `gorva_model` in `$BUILD/bin` (make tools). It first makes the model's block-run tables at its corner (`benches/model_tables.sh` without `--random`, with the receive delay measured at every fourth code), trains 16 lanes on the model and takes lane 0's codes. These tables give the slicers their measured systematic offset and no random part, and carry the slicer clock's measured duty error and period jitter but no random jitter, because the deck has no mismatch and no noise. It then finds the receive amplifier's bias point, fills in `benches/lane/lane_deck.sp`, writes `.spiceinit`, `stimulus.spice`, `codes.spice` and `sent.txt` into `$SIGNOFF_DIR`, runs ngspice once, and measures symbols, eyes, energy, the slicer clock's alternation and the model's eye over the same symbols. It exits non-zero when ngspice fails, when `run.log` reports an error, when the run stops short, or when any figure is missing.

The block runs cost 158 CPU s at tt in the sign-off run below (schematic, with other simulations on the machine), against 211 s in an earlier run on a busier machine with the receive clock path run to 5 ns instead of 3.5 ns.

| Block run | tt, earlier run | tt, sign-off run |
|---|---|---|
| pulse widths and five pulses | 66.0 s | 58.0 s |
| levels | 11.4 s | 14.4 s |
| DAC | 1.5 s | 1.7 s |
| slicer | 15.2 s | 18.0 s |
| receive delay sweep, every fourth code | 83.8 s | 53.9 s |
| receive clock path at code 0 | 33.3 s (5 ns) | 11.5 s (3.5 ns) |

The sweep at every fourth code is linear between the measured codes, while the interpolator's steps alternate within each group of four (at tt, 1.82 to 1.89 ps from code 112 to 115 and 2.80 ps from 115 to 116). Against the sweep of every code, the table is therefore 0.77 ps late at code 115, the code trained at tt, 1.23 ps at worst (code 127) and 0.39 ps rms. Every eighth code gives 0.69 ps at code 115, 1.26 ps at worst and 0.47 ps rms for 73 CPU s against 84 s, and every second code would still miss code 115 by 0.49 ps. Only the sweep of every code (205 CPU s at tt) holds the trained code within 0.3 ps, so the lane stays at every fourth code.

The bench must list these cells: cml_clock_buffer, clock_line, c2c, c2c_tap_load, clock_chain, mux4, driver_slice, driver_trim, pad, termination, clock_receiver, rccr_quadrature, rx_phase_interpolator, slicer_clock_buffer, slicer_clock_tap_load, rx_retimer, threshold_dac and strongarm_slicer. The deck holds no kit cell. The deck includes `circuits/clock_tree.sp`, `tx_lane.sp`, `rx_lane.sp`, `lane.sp` and `channel/channel3.sp` by path. The bench may run for 50 minutes before the sign-off command stops it.

For a run outside the sign-off command, lay out the header with `benches/ngrun`, concatenate the blocks above into one netlist, export the variables and run `bash benches/lane.sh`. `LANE_WORDS` shortens the stimulus for a trial run outside the sign-off command. Under it (`SIGNOFF_DIR` set) the bench refuses `LANE_WORDS` and every other setting that changes a figure.

### Stimulus

The I and Q clocks are 2 GHz pulses of 0.35 V to 0.55 V per side with 25 ps edges through 50 Ω, Q 125 ps after I. `lane_stimulus` draws PAM4 symbols from PRBS7 (x^7 + x^6 + 1, seed 127), two bits a symbol as a Gray code (levels 0 to 3 are 00, 01, 11, 10), and writes the MSB plane as the Gray MSB and the LSB plane as the XOR of the two Gray bits. Each of the sixteen nibble bits is a PWL source with 11 ps edges behind `logic_driver`, a 1 kΩ resistor with a wire load that stands for the output stage of the logic's BUFx2_ASAP7_75t_L cell (two 3-fin fingers). That stage, as a 6-fin inverter, holds its output through 1.2 kΩ when high and 0.89 kΩ when low and gives a 10.0 ps rise and an 8.6 ps fall into 1 fF at tt, against 7.9 ps and 7.4 ps from the whole cell. The resistor and the 11 ps ramp give about 9.0 ps either way into the same load by hand calculation (not simulated), and they do not slow down at the slow corners as the cell does. The neighbours keep 20 ps edges. The words change every 500 ps from 600 ps on, which is near the rise of ck0 at the mux pins and inside the data window of mux4. The post-tap planes carry each symbol one slot later. The data pins of both replica muxes are tied to 1010 directly to the logic supply and ground. The four neighbours of the two channels are PAM4 sources from PRBS15 with seeds 101, 202, 303 and 404, with levels of 0 to VDD behind 50 Ω, a pad at each end and a termination at the far end.

Every measurement starts at the settle time, `settle` in `benches/lane.sh`, which is 2.5 ns. The bench holds the interpolator's `rx_phase_rst` high for the first nanosecond, as the logic does out of reset, and the receive path then settles from its own start: only the RC-CR's first limiters, the receive amplifier and the RC-CR bias start from initial conditions. The slicer clock is within 1 ps of its final phase from 2.0 ns at tt and from 2.7 ns at ss_hot with doubled wires, where it is still 1.15 ps early at 2.42 ns. The comparison starts at the first regular retimer clock edge after the settle time. The run lasts 67 words past it, 72 words (36.1 ns) at 2.5 ns, which compares at least 254 symbols. The deck uses Gear integration, a largest step of 3 ps, `reltol=2e-3`, `trtol=10` and `abstol=1e-11`. The codes drive the 7-bit receive phase and the receive duty trim (`rx_duty`, at its middle code 8 until training sets it) as static levels.

### Figures

| Figure | Meaning |
|---|---|
| symbol_errors | retimed symbols that differ from the ones sent, after the one alignment. A thermometer bubble counts as an error |
| symbols | symbols compared |
| bubbles, latency_ps | bubbles among them, and the time from a symbol's nibble change to its retimer edge |
| eye_height_mv, eye_width_ui | smallest height and width of the three eyes at the slicer input. The width is the span of sampling delays over which the eye is open at some level, which is wider than the opening at the eye's middle level |
| eye\<k\>_height_mv, eye\<k\>_width_ui, eye\<k\>_centre_mv | each eye, with the voltage midway across it at its best phase |
| eye_centre_delay_ps | sampling delay of the lane's eye centre after the nibble change |
| power_\<group\>_mw | average power of each supply group |
| energy_pj_per_bit | the weighted power over 16 Gb/s |
| cpu_seconds, cpu_seconds_per_ns | CPU time of the ngspice run, and per simulated nanosecond |
| compare_from_ns | where the comparison started, at the settle time or after the last irregular retimer clock period |
| lane_transistors | transistors in the expanded deck, which ngspice writes to `listing.txt` before the run, counted by `tools/lane/transistors.awk` with the bench's own cells included |
| sampling_clock_alternation_ps | half the largest difference between consecutive periods of the even slicer clock, either edge |
| model_error_pct | the model's smallest eye over the same symbols against the transistors', in percent of the transistor eye |

`lane_compare` samples each stream in the middle of its own hold window (halfway between two rises of its retimer clock), decodes the three thresholds into a level, orders the samples by their retimer edges and checks that they come one UI apart. The bench runs it with `--start-regular`, so a gap of more than 1.5 UI or less than 0.5 UI (a slicer clock that is not yet running every period) drops every decision up to that gap, and the comparison starts after the last such gap. This holds only during start-up: a gap after a whole window of regular periods fails as it does without the option. It prints where it started (`compare_from_ns`) and how many decisions it dropped (`dropped_irregular`), and it fails when fewer than the window remain. It finds the alignment once, on the first 32 symbols, and then counts every symbol. The alternation is measured from the same start. It fails when no alignment has fewer than a quarter of the window wrong. `lane_eye` samples the slicer input a delay after each symbol's nibble change and sweeps that delay in 1 ps steps over 0 to 3 ns. Eye k at one delay is the lowest sample of the symbols above it less the highest sample of the symbols at or below it. The lane's centre is the middle of the open span around the delay with the largest smallest eye. Each eye's height is its best value within half a UI of that centre, and its width is its open span around that best delay. `lane_energy` averages each group's supply current by the trapezoid rule over the same window.

`doc/img/eye_tt.png` is drawn by `tools/lane/plot_eye.sh RUN_DIR doc/img/eye_tt.png` from a lane run folder.

## Deck size and cost

`lane_transistors` counts every MOS device in ngspice's expanded listing of the deck, the bench's own drivers included. The cuts below leave the function of each part as it was. The logic clock buffer in the clock tree is an own two-device inverter instead of a kit cell, the transmit line tap loads of the other lanes are the converter's input pair on resistors, the retimer latches have no keepers, and the replica's data pins are tied to the rails. Parts that only load a net are capacitors of the charge they draw over a full edge: the logic clock buffer's dummies on ck90 to ck270 and the other lanes' slicer clock buffer inputs on the receive spine. The nibble drivers are resistors behind the stimulus ramps.

| Part | Revision a638a4e | After the cuts |
|---|---|---|
| clock tree | 288 | 176 |
| six retimers | 240 | 120 |
| nibble drivers and replica ties | 104 (kit cells) | 32 |
| whole deck, other blocks as in a638a4e | 2,468 | 2,164 |

With mux4, the slicers and the interpolator cut as well, revision c3c4ba7 held 1,658 transistors. Its bench parts and stand-in loads were cut next.

| Part | Revision c3c4ba7 | Now |
|---|---|---|
| logic clock buffer dummies | 6 | 0 (0.237 fF each) |
| receive spine tap loads | 30 | 0 (0.53 fF each) |
| nibble drivers | 32 | 0 (1 kΩ each) |
| whole deck | 1,658 | 1,590 |

The slicer clock buffer's divider clock inverters then added 4, for 1,594 in all.

A 12.1 ns tt run (24 words, settle 2.5 ns, the codes trained on the same tables, schematic) gave the same figures before and after these cuts.

| Deck | Symbol errors | Eye height, width | Alternation, true alternation | Energy | Model error | Time points |
|---|---|---|---|---|---|---|
| 1,658 transistors | 0 of 73 | 61.61 mV, 0.744 UI | 1.297, 0.606 ps | 0.4132 pJ/bit | 3.18 % | 5,465 |
| 1,590 transistors | 0 of 73 | 61.60 mV, 0.736 UI | 1.099, 0.313 ps | 0.4132 pJ/bit | 3.17 % | 5,572 |

The width moved by one 1 ps step of the eye scan. The 11 ps nibble ramps add two breakpoints every 500 ps, which cost 2 % more time points.

The cost per simulated nanosecond follows the transistor count far more than the largest step. Short tt runs of 7.1 ns (14 words) with 2,164 transistors, the codes of the CI run and five to seven other simulations on the machine gave these figures (schematic).

| Largest step | Time points | CPU seconds | CPU s/ns |
|---|---|---|---|
| 5 ps | 2,475 | 307 | 43.2 |
| 3 ps | 3,163 | 323 | 45.5 |

The 5 ps run takes 22 % fewer points but spends 21 % more CPU time on each, because more steps are rejected near the clock edges. Runs of 12.1 ns (24 words) show what the larger step costs in accuracy.

| Largest step | CPU s/ns | Symbol errors | Eye height, width | Alternation |
|---|---|---|---|---|
| 5 ps | 44.5 | 0 of 53 | 56.41 mV, 0.688 UI | 3.081 ps |
| 3 ps | 48.5 | 0 of 53 | 57.27 mV, 0.696 UI | 1.995 ps |

The 5 ps step saves 9 % of the CPU time, moves the eye by 0.86 mV and adds 1.1 ps to the alternation figure, whose limit is 2 ps. The lane costs about 20.6 ms a transistor for each simulated nanosecond at 5 ps, so 1,600 transistors would still take about 33 CPU s/ns.

Most of the steps below the largest step are taken at the corners of the PWL and pulse sources, since ngspice shortens its step at every breakpoint. In the 12.1 ns tt run with 1,590 transistors, 1,507 of the 5,572 steps were shorter than 1.5 ps, and nearly all of them fell within 5 ps after a corner of the I and Q clocks (0 and 25 ps in each 125 ps), of the neighbours (90 and 110 ps) or of the nibble bits. Moving the neighbours' corners onto those of the clocks (first change at 637.5 ps, 25 ps neighbour edges) took 9.8 % fewer time points and 17 % less CPU time on a busy machine (30.2 against 36.4 CPU s/ns), but it also moved the neighbours against the victim and the forwarded clock. The smallest eye fell from 61.60 to 59.20 mV and the true alternation rose from 0.31 to 0.79 ps, so the change was not taken.

## Codes

The lane bench trains 16 lanes on the model at its own corner and runs the transistors with lane 0's codes. Every lane of the model carries the slicer's systematic offset from the block run, as the deck's slicers do, and none carries a random offset. The model chooses the post tap by its own eye before training, and the logic's training sets the rest.

| Code | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| post tap | 5 | 5 | 5 | 4 | the model's eye over 600 symbols at every code |
| level trim | 0x98 | 0xb7 | 0x98 | 0x88 | the logic's level-trim search |
| thresholds | 92, 164, 237 | 92, 164, 235 | 90, 164, 239 | 89, 162, 235 | midway between the levels read by the logic's level sweep, then moved to the middle of each threshold's error-free range by the eye scan |
| slicer trims | 29 on every slicer | 29 | 30, 30, 30, 30, 29, 29 | 29 | the logic's offset calibration on slicers with the measured systematic offset |
| receive phase | 115 | 11 | 19 | 79 | the centre of the longest circular run of the 128 codes that pass PRBS on every lane, swept again after the eye scan |
| receive duty trim | 8 | 8 | 8 | 8 | the middle code, because training does not set it yet |

The codes are those of the CI run below, which prints them in each corner's `command.log`, and the ff_cold codes those of the mended run.

## Runs

The sign-off runs are the whole of `.ci/run` on a clean clone of revision c3c4ba7, with the lane at a 5 ps largest step. Every figure is from the schematic. The ff_cold run of that revision stopped at 10.1 ns with a time step too small at the interpolator's pre-driver, so the lane now runs at 3 ps, and the ff_cold row comes from `signoff sim signoff/gorva.toml lane --corner ff_cold` with that step.

| Corner | Symbol errors | Symbols | Eye height, width | Alternation, true alternation | Model error | ngspice CPU seconds | CPU s/ns |
|---|---|---|---|---|---|---|---|
| tt | 0 | 265 | 58.32 mV, 0.736 UI | 2.908, 0.873 ps | 1.08 % | 1,508 | 41.2 |
| ss_hot | 0 | 265 | 51.06 mV, 0.704 UI | 2.265, 1.330 ps | 6.23 % | 1,238 | 33.8 |
| ss_cold | 0 | 265 | 53.35 mV, 0.704 UI | 2.316, 0.523 ps | 4.54 % | 1,290 | 35.2 |
| ff_cold, 3 ps, mended | 0 | 264 | 60.00 mV, 0.728 UI | 1.192, 0.601 ps | 0.82 % | 1,762 | 48.1 |
| ss_hot, doubled wires | 0 | 265 | 52.48 mV, 0.712 UI | 1.440, 0.497 ps | 0.29 % | 1,163 | 31.8 |
| ss_cold, doubled wires | 0 | 265 | 51.94 mV, 0.720 UI | 2.784, 1.255 ps | 1.50 % | 1,230 | 33.6 |

Energy was 0.412 pJ/bit at tt. The ff_cold run shared the machine with the end of the CI run, which raised its CPU figure. Every comparison started between 3.017 and 3.120 ns, and no irregular retimer clock period was dropped. The deck held 1,658 transistors.

The deck of 1,590 transistors with the settle time at 2.5 ns was run with `signoff sim signoff/gorva.toml lane` at tt and at ss_hot with doubled wires, one after the other on a machine running other simulations (schematic, 3 ps largest step).

| Corner | Symbol errors | Symbols | Start | Eye height, width | Alternation, true alternation | Model error | ngspice CPU seconds | CPU s/ns |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 265 | 2.516 ns | 58.42 mV, 0.728 UI | 1.208, 0.623 ps | 1.25 % | 1,250 | 34.6 |
| ss_hot, doubled wires | 0 | 265 | 2.590 ns | 52.73 mV, 0.712 UI | 1.105, 0.658 ps | 0.19 % | 1,129 | 31.3 |

Energy was 0.411 pJ/bit at tt, and no irregular retimer clock period was dropped. The block runs took 158 and 164 CPU s.

## Facts for other blocks

| Block | Fact |
|---|---|
| tx_lane | one supply pin, so the energy of the muxes cannot be told from the driver's |
| mux4 (replica) | one of `count=2` on net `fwd`, driving both inputs of `tx_clock_driver`, so it carries twice a data mux's load with twice its fins and, on the same clock phases, the forwarded clock leaves with the data |
| rccr_quadrature | `i` and `q` both feed `rx_phase_interpolator`, with equal loads |
| channel3 | the two instances add about 2,000 nodes. Each run logs that the K couplings of each section are incomplete, which the generator intends |

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
