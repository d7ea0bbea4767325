# Gorva

Gorva is one lane of a 16-lane die-to-die link for chiplets on an organic package. Each lane sends PAM4 at 8 GBd (16 Gb/s) beside one forwarded clock. It is a pre-layout design on the predictive ASAP7 low-threshold FinFET models at 0.7 V ±5 % from 0 to 110 °C, drawn at transistor level as hand-written SPICE.

```
 bench I/Q 2 GHz                                                     far end
      |                                                                 
  cml_clock_buffer x2 -- clock_line 1 mm x4 --+-- c2c x2 -- clock_chain x4 --> ck0 ck90 ck180 ck270
                                              |                                   |
                                              +-- (t08) replica c2c, chains       v
  logic nibbles --> logic drivers --> mux4 x4 (MSB, MSB post, LSB, LSB post) --> driver_slice x48 eq. --> pad
                                    replica mux4, count 2 (1010) --> clock driver --> pad       |
                                                                                 20 mm channel x2
                                                                                          |
  pad + termination --> clock_receiver --> rccr_quadrature --> rx_phase_interpolator --> spine 1 mm
                                                                                   |
  pad + termination --> strongarm_slicer x6 (threshold_dac) --> rx_retimer x6 <-- slicer_clock_buffer
```

The transmit side serialises the MSB and LSB planes with quarter-rate 4:1 muxes into a segmented single-ended SST driver with one post-cursor tap. A replica mux of twice the fins sending 1010 drives both planes of the clock driver and launches the 4 GHz forwarded clock, so its edges track the data. The far end terminates each pin in 50 Ω, splits the forwarded clock into quadrature phases in an RC-CR network, places the sampling edge anywhere in the clock period with a 128-code differential phase interpolator, and decides each symbol with six half-rate StrongARM slicers against R-2R threshold DACs.

SystemVerilog logic under `rtl/` serves 16 lanes at 500 MHz: PRBS7 generator and checker, 16:4 and 4:16 stages, the register block and a training sequencer (offset calibration, level sweep with level trim, thresholds, phase sweep with an eye scan of each threshold). The C++ model under `model/` wraps the Verilated logic and runs 16 lanes symbol by symbol from tables that block runs make at the same corner, so the lane bench runs the transistors with codes that the logic found on the model.

The blocks are described in [circuits/README.md](circuits/README.md), the design failures met along the way in [doc/design_notes.md](doc/design_notes.md), and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Getting started

You need the machine's EDA image: ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project uses and does not contain. The Debian packages it builds with are installed by `scripts/install_deps.sh`, which both commands below run first.

```
make lane      # build everything, then the whole transistor lane at the typical corner
make test      # build everything, then the unit tests and the netlist checks
```

`make lane CORNER=ss_cold` runs another corner. A corner of `make lane` takes about 20 to 30 minutes: about 3 CPU-minutes of block runs for the model, half a minute of training 16 lanes on the model, and then the 36.1 ns transistor run, which prints nothing until it ends. Its last lines are the sign-off command's verdict on each lane row at that corner. A missed row makes `make lane` end with a non-zero exit status, and a met one prints `met on the schematic`.

`.ci/run` builds everything, runs `make test` and then `signoff run signoff/gorva.toml`, the whole sign-off at every corner, and prints the time of each stage and the total CPU time. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing row is on the list of open items in `signoff/pending`, which CI prints.

## Results

Every transistor figure below comes from a simulation of the schematic (transistors with junction areas and estimated wire loads, no layout), and every model figure from the C++ model on tables that block runs made at the same corner. Unless a row names another run, the run is the whole of `.ci/run` on a clean clone of revision b3c3a14 (`signoff run signoff/gorva.toml`, 8 cores). Its sign-off ended in SIGNOFF FAIL for one reason only: that host ran the lane deck at 27.9 to 33.9 CPU seconds a simulated ns, over the lane's CPU row of 25, while the same host had run revision 5810441 at 15.8 to 19.1 and the project's CI host ran revision 4ffc1e5 within the row (see CI time below). The lane deck has changed since that run (B sources, a 3.5 ps largest step, reltol=4e-3, 70 words), so the lane rows name the run of this deck: the whole of `.ci/run` on a clean clone of revision e22485b on the development host, which ended in SIGNOFF OPEN with every failing row on the pending list; the lane bench's own runs of the same deck (`signoff sim`, one a corner) read the same figures. Rows not met are listed in `signoff/pending` with their reasons.

| Figure | Limit | Corners | Value | Source |
|---|---|---|---|---|
| Symbol errors, trained lane, PAM4 PRBS7 through pads and channel | 0 | tt, ss_hot, ss_cold, ff_cold | 0, 0, 0, 0 | schematic |
| Symbols compared (CI run of revision e22485b) | at least 254 | every corner | 256 to 257 | schematic |
| Smallest eye height at the slicer input (CI run of revision e22485b) | at least 25 mV | ss_hot, ss_cold | 52.12, 54.10 mV (56.31 at tt, 55.53 at ff_cold) | schematic |
| Smallest eye width at the slicer input (span of sampling delays over which the eye is open at some level, not the width at its middle level; CI run of revision e22485b) | at least 0.3 UI | ss_hot, ss_cold | 0.696, 0.704 UI (0.712 at tt, 0.720 at ff_cold) | schematic |
| Lane with doubled wires: symbol errors, eye height, eye width (span open at some level, as above; CI run of revision e22485b) | 0, at least 25 mV, at least 0.3 UI | ss_hot; ss_cold | 0, 50.33 mV, 0.688 UI; 0, 53.67 mV, 0.704 UI | schematic |
| Energy (lane bench run of this deck) | at most 1.3 pJ/bit | tt | 0.412 pJ/bit | schematic |
| Model eye against the transistor eye (CI run of revision e22485b) | at most 20 % | tt, ss_hot, ss_cold, ff_cold; ss_hot, ss_cold doubled wires | 8.54, 7.21, 5.18, 11.20 %; 10.17, 5.25 % | model and schematic |
| Slicer clock alternation (project row; CI run of revision e22485b) | at most 2 ps | tt, ss_hot, ss_cold, ff_cold; doubled wires | 1.255, 1.677, 2.456 (not met), 0.804; 0.942, 1.444 ps | schematic |
| True alternation, mean even less mean odd period (project row; CI run of revision e22485b) | at most 1 ps | tt, ss_hot, ss_cold, ff_cold; doubled wires | 0.095, 0.359, 0.479, 0.082; 0.242, 0.288 ps | schematic |
| Lane comparison start / CPU a simulated ns / transistors (project rows; CI run of revision e22485b) | at most 3 ns / at most 25 s / at most 1,600 | every lane run | 2.516 to 2.617 ns / 11.8 to 13.5 s on the development host (the earlier deck read 15.5 to 18.1 there in lane bench runs at tt, ss_cold and ff_cold the same day, and 30.3 to 34.4 s in the CI run of revision ef54061 on the project's CI host) / 1,594 | schematic |
| Level mismatch ratio after trim, code from the logic's loop on the model | at least 0.95 | tt, ss_hot, ss_cold, ff_cold; ss with doubled wires | 0.9986, 0.9939, 0.9978, 0.9991; 0.9777, 0.9808 | schematic |
| De-emphasis, post tap off | at most 0.1 dB | every corner | -0.058 to -0.038 dB | schematic |
| Largest de-emphasis / reversals | at least 4.0 dB / 0 | every corner | 4.570 to 4.615 dB / 0 | schematic |
| Unit-equivalent driver segments | 48 | every corner | 48 | schematic |
| DAC largest step / smallest step / span | at most 1.5 mV / at least 0.5 mV / at least 400 mV | every corner | 0.95 to 1.17 / 0.86 to 1.05 / 485.4 to 536.6 mV | schematic |
| Random jitter at the mux clock pins, each converter stage held where its nodes cross | at most 0.35 ps | tt, ss_hot, ss_cold, ff_cold; ss doubled wires | 0.175, 0.270, 0.224, 0.125; 0.277, 0.231 ps | schematic |
| Quadrature error, no mismatch | (4 ps over 24 seeds, not built) | tt, ss_hot, ss_cold, ff_cold | 0.57, 0.72, 0.66, 0.50 ps | schematic |
| Replica spacing ck0 to ck180, ck90 to ck270 (project rows) | within ±1 ps | tt, ss_hot, ss_cold, ff_cold | 0.208 ps or less, no mismatch | schematic |
| Mux edge jitter with PRBS, worst slot / replica high time with 1010 / replica alternation (project rows, alternation printed only) | at most 2 ps / 122 to 128 ps / none | tt, ss_hot, ss_cold, ff_cold | 0.117, 0.539, 0.296, 0.038 ps / 124.16 to 124.72 ps / 0.007 to 0.039 ps | schematic |
| Receive phase span / largest step / reversals (project rows) | 246 to 254 ps / at most 4 ps / 0 | tt, ss_hot, ss_cold, ff_cold | 246.8 to 247.1 ps / 3.07 to 3.41 ps / 0 | schematic |
| RC-CR q after i (project row) | 62.5 ± 1 ps | tt, ss_hot, ss_cold, ff_cold | 61.55, 65.33 (not met), 65.40 (not met), 59.93 (not met) ps | schematic |
| Sampling clock high time, nominal / worst of 24 seeds after trim (project rows) | 125 ± 2 / 125 ± 4 ps | tt, ss_hot, ss_cold, ff_cold | 125.68, 123.47, 124.23, 125.63 / 125.75, 125.61, 125.75, 125.43 ps | schematic |
| Slicer trim reversals / shorter reach from code 32 (project rows) | 0 / at least 45 mV | every corner | 0 / 47.9 to 61.1 mV (45.1 and 40.9 mV with doubled wires at ss_hot and ss_cold, which no row judges yet) | schematic |
| Trained lanes / symbol errors / symbols a lane | 16 / 0 / at least 1,000,000 | every corner; ss doubled wires | 16 / 0 / 1,000,256 at each | model |
| Horizontal margin at 1e-12 (stretch, estimate) | at least 0.2 UI | tt, ss_hot, ss_cold, ff_cold | 0.522, 0.452, 0.444, 0.553 UI, with 1.27, 1.71, 1.91 and 0.97 ps rms random jitter of both clock paths from block runs | model |
| Logic bench failures / reset unknowns | 0 / 0 | (no corner) | 0 of 139 checks / 0 | Verilated logic and model; Icarus on the Yosys netlist |

The trained lane carries PRBS7 with no symbol error at every corner and with doubled wires, and the model's eye agrees with the transistors' within 11.2 %. The model's pulse tables are the rising and falling edge responses of the lane's own mux4, and its random jitter holds both clock paths' per-stage terms. The lane deck holds 1,594 transistors and starts comparing by 2.62 ns. The replica mux's stored slot gates and the slicer clock buffer's divider no longer make the slicer clock alternate, so the mean even less odd period is under 0.5 ps at every corner. The converter's stages are held where their nodes cross in the transmit clock's noise run, and its 4-fin first inverters keep the random jitter at the mux pins to 0.28 ps at the slow corners. The lane still misses the slicer clock's peak period change at ss_cold, and the RC-CR spacing at the slow and fast corners. Its CPU row depends on the host: it was missed in the run above, in the run of revision 0fd6371 and in the CI run of revision ef54061, and met on the project's CI host in the run of revision 4ffc1e5; the deck now takes 37 % fewer Newton iterations at tt, which has not yet been run on the slower host. The design notes give each attempt with its figures.

![Loss and far-end crosstalk of the package channel](doc/img/channel_loss.png)

![Eye at the slicer input, tt](doc/img/eye_tt.png)

Both plots are drawn with matplotlib by `make plots`, which CI runs after the sign-off. The eye is from the tt lane run of the clean-clone CI run of revision e22485b, over the symbols it compared, and the channel loss from the channel check.

### CI time

`.ci/run` prints the time of each stage and the total CPU time of its children. The CI run of revision ef54061 on the project's CI host took 2,791 s (46.5 minutes) and 304.0 CPU-minutes, with the sign-off 2,587 s and the plots 22 s, over the 45 minutes and 300 CPU-minutes allowed, and its lane runs read 30.3 to 34.4 CPU s a simulated ns; the lane deck has since been made cheaper (37 % fewer Newton iterations at tt, design notes), and the clean-clone run of revision e22485b, with the cheaper deck, took 1,320 s (22 minutes) and 146.9 CPU-minutes on the 8-core development host: install 8 s, build 23 s, kit tables 16 s, `make test` 75 s, the sign-off 1,186 s and the plots 12 s, with 413 to 473 CPU seconds of ngspice a lane corner (11.8 to 13.5 CPU s a simulated ns). The clean-clone run of revision 7350693, with the same deck and only the books changed, took 1,304 s and 144.4 CPU-minutes there (12.4 to 14.2 CPU s a simulated ns). No run of that deck has been made on the slower host. The clean-clone run of revision b3c3a14 on the 8-core development host took 2,999 s (50 minutes) and 314.3 CPU-minutes: install 10 s, build 30 s, kit tables 24 s, `make test` 121 s, the sign-off 2,782 s and the plots 32 s. That is over the 45 minutes and 300 CPU-minutes allowed. Each lane corner took 1,008 to 1,222 CPU seconds of ngspice, the clock bench 537 to 593, the driver bench 250 to 300 and the model bench's tables 443 to 576, two to two and a half times the figures of the run of revision 7aee124 below, for the same decks. The decks are those of that run apart from one fin of the slicer clock buffer and the clock bench's trim search, which now measures one more code for a seed that it used to leave within half a step of 125 ps. The clean-clone run of revision 7aee124 on 8 cores took 1,456 s (24 minutes) and 143.1 CPU-minutes: install 7 s, build 21 s, kit tables 18 s, `make test` 73 s, the sign-off 1,325 s and the plots 12 s. Each lane corner took 526 to 641 CPU seconds of ngspice at the 3 ps step, with its block runs 76 to 92 CPU seconds, the clock bench 206 to 232 CPU seconds, the driver bench 104 to 134 and the model bench's tables 208 to 234. The CI run of revision 4ffc1e5 on the project's CI host took 1,494 s and 144.4 CPU-minutes. Both are within the 45 minutes and 300 CPU-minutes allowed and the 30 minutes and 220 CPU-minutes aimed for. No run was made on 2 cores; at this host's speed 144 CPU-minutes would take at least 72 minutes there, within CI's 120. But the flow, the two 24-seed mismatch runs and the planted faults are not built yet, and the plan's table totals 294 CPU-minutes with every part built (open item `ci_cpu_total`). These times depend on the host. The same work took 3,435 s (57 minutes) and 344.0 CPU-minutes in the clean-clone run of revision 0fd6371 on a slower 8-core host, with 1,099 to 1,378 CPU seconds a lane corner (30.4 to 38.2 CPU s a simulated ns, over the lane's CPU row), its block runs 151 to 214 and the model bench's tables 466 to 772, and earlier CI runs on the project's CI host took 53 to 63 minutes. On such a host the lane's CPU row fails.

### Crossed corners

`make crossed` runs the dac, slicer, driver, clock and model benches once at five crossings of the specification's ranges that the locked corners leave out: slow transistors with fast resistors and capacitors (ss_cold_fast_rc, ss_hot_fast_rc), fast transistors hot at 0.665 V with fast and with slow passives (ff_hot_low, ff_hot_low_slow_rc), and fast transistors with slow passives at 0.735 V and 0 °C (ff_cold_slow_rc). CI does not run it. The corners are in `benches/crossed_corners.toml`, and the run writes `build/crossed/summary.txt`. The figures below are from one run of `make crossed` on the circuits and benches of revision b3c3a14, from the schematic (the model bench's from the model), with single wire loads.

| Figure | Limit | ss_cold_fast_rc | ss_hot_fast_rc | ff_hot_low | ff_hot_low_slow_rc | ff_cold_slow_rc |
|---|---|---|---|---|---|---|
| DAC largest / smallest step | at most 1.5 / at least 0.5 mV | 0.95 / 0.78 | 0.95 / 0.62 | 0.95 / 0.94 | 1.09 / 0.95 | 1.31 / 1.05 |
| Level mismatch ratio after trim | at least 0.95 | 0.9912 | 0.9858 | 0.9984 | 0.9993 | 0.9994 |
| Largest de-emphasis | at least 4.0 dB | 4.597 | 4.581 | 4.604 | 4.584 | 4.593 |
| Slicer trim reach from code 32 | at least 45 mV | 49.9 | 61.9 | 65.6 | 63.4 | 58.6 |
| Random jitter at the mux clock pins | at most 0.35 ps | 0.218 | 0.267 | 0.181 | 0.183 | 0.131 |
| Quadrature error, no mismatch | (4 ps over 24 seeds, not built) | 1.60 | 2.66 | 0.58 | 0.95 | 0.59 |
| Receive phase largest step | at most 4 ps | 3.09 | 3.22 | 3.15 | 3.22 | 3.23 |
| RC-CR q after i | 62.5 ± 1 ps | 58.51 (not met) | 58.42 (not met) | 59.24 (not met) | 63.71 (not met) | 63.16 |
| Sampling clock high time, nominal / worst seed after trim | 125 ± 2 / 125 ± 4 ps | 124.48 / 124.24 | 124.10 / 124.15 | 125.19 / 125.61 | 125.91 / 125.71 | 127.56 (not met) / 126.27 |
| Model: trained lanes, symbol errors, horizontal margin at 1e-12 | 16, 0, at least 0.2 UI | 16, 0, 0.465 | 16, 0, 0.480 | 16, 0, 0.554 | 16, 0, 0.538 | 16, 0, 0.554 |

Every other row of these benches was met at all five corners, and the slicer offset and quadrature rows print nothing, because their mismatch runs are not built. The two misses are listed in `signoff/pending`: the RC-CR spacing under its row, and the nominal high time at ff_cold_slow_rc as `crossed_sampling_high_time`. The lower CML swing at ss_hot_fast_rc (246 mV) raises the nominal quadrature error there. The design notes give each failure.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the levels tx_lane, rx_lane, clock_tree and lane |
| rtl/ | the SystemVerilog logic, its SystemRDL register map and the generated register block and C header |
| model/ | the C++ link model around the Verilated logic, with its command-line program |
| channel/ | the 20 mm package channel, its generator and its plot script |
| benches/ | the sign-off command's benches (lane, model, clock, driver, dac, logic) and block testbenches |
| tools/ | the C++ measurement programs |
| sizer/, tables/ | the kit tables and the C++ sizer |
| tests/ | unit tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the review table and plots |
