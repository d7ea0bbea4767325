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

`make lane CORNER=ss_cold` runs another corner. A corner of `make lane` takes about 25 to 35 minutes: about 4 CPU-minutes of block runs for the model, half a minute of training 16 lanes on the model, and then the 36.6 ns transistor run, which prints nothing until it ends. Its last lines are the sign-off command's verdict on each lane row at that corner. A missed row makes `make lane` end with a non-zero exit status, and a met one prints `met on the schematic`.

`.ci/run` builds everything, runs `make test` and then `signoff run signoff/gorva.toml`, the whole sign-off at every corner, and prints the time of each stage and the total CPU time. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing row is on the list of open items in `signoff/pending`, which CI prints.

## Results

Every transistor figure below comes from a simulation of the schematic (transistors with junction areas and estimated wire loads, no layout), and every model figure from the C++ model on tables that block runs made at the same corner. Unless a row names another run, the run is the whole of `.ci/run` on a clean clone of revision c3c4ba7 (`signoff run signoff/gorva.toml`, 8 cores), which ended in SIGNOFF FAIL for three faults of the benches that the two commits after it mend: the lane stopped at ff_cold with a 5 ps largest step, the sampling part's operating point failed at ss_cold, and the model bench counted a warning of the transmit path's operating point as an error at every corner but tt. The figures marked "mended" come from `signoff sim` or a single bench run at one corner with those mends. The lane of c3c4ba7 ran at a 5 ps largest step, and the mended lane runs at 3 ps. Rows not met are listed in `signoff/pending` with their reasons.

| Figure | Limit | Corners | Value | Source |
|---|---|---|---|---|
| Symbol errors, trained lane, PAM4 PRBS7 through pads and channel | 0 | tt, ss_hot, ss_cold, ff_cold | 0, 0, 0, 0 (ff_cold mended, 3 ps step) | schematic |
| Symbols compared | at least 254 | every corner | 264 to 265 | schematic |
| Smallest eye height at the slicer input | at least 25 mV | ss_hot, ss_cold | 51.06, 53.35 mV (58.32 at tt) | schematic |
| Smallest eye width at the slicer input | at least 0.3 UI | ss_hot, ss_cold | 0.704, 0.704 UI (0.736 at tt) | schematic |
| Lane with doubled wires: symbol errors, eye height, eye width | 0, at least 25 mV, at least 0.3 UI | ss_hot; ss_cold | 0, 52.48 mV, 0.712 UI; 0, 51.94 mV, 0.720 UI | schematic |
| Energy | at most 1.3 pJ/bit | tt | 0.412 pJ/bit | schematic |
| Model eye against the transistor eye | at most 20 % | tt, ss_hot, ss_cold, ff_cold; ss_hot, ss_cold doubled wires | 1.08, 6.23, 4.54, 0.82 (mended) %; 0.29, 1.50 % | model and schematic |
| Slicer clock alternation (project row) | at most 2 ps | tt, ss_hot, ss_cold, ff_cold; doubled wires | 2.91, 2.27, 2.32 (not met), 1.19 (mended, 3 ps); 1.44, 2.78 ps | schematic, 5 ps step except ff_cold |
| True alternation, mean even less mean odd period (project row) | at most 1 ps | tt, ss_hot, ss_cold, ff_cold; doubled wires | 0.87, 1.33 (not met), 0.52, 0.60 (mended, 3 ps); 0.50, 1.26 ps (not met at ss_cold) | schematic, 5 ps step except ff_cold |
| Lane comparison start / CPU a simulated ns / transistors (project rows) | at most 3 ns / at most 25 s / at most 1,600 | every lane run | 3.017 to 3.120 ns / 31.8 to 41.2 s at 5 ps, 48.1 s at ff_cold at 3 ps / 1,658 (all not met) | schematic |
| Level mismatch ratio after trim, code from the logic's loop on the model | at least 0.95 | tt, ss_hot, ss_cold, ff_cold; ss with doubled wires | 0.9974, 0.9949, 0.9974, 0.9991; 0.9908, 0.9928 | schematic |
| De-emphasis, post tap off | at most 0.1 dB | every corner | -0.060 to -0.038 dB | schematic |
| Largest de-emphasis / reversals | at least 4.0 dB / 0 | every corner | 4.559 to 4.615 dB / 0 | schematic |
| Unit-equivalent driver segments | 48 | every corner | 48 | schematic |
| DAC largest step / smallest step / span | at most 1.5 mV / at least 0.5 mV / at least 400 mV | every corner | 0.95 to 1.17 / 0.86 to 1.05 / 485.4 to 536.6 mV | schematic |
| Random jitter at the mux clock pins | at most 0.35 ps | tt, ss_hot, ss_cold, ff_cold; ss doubled wires | 0.176, 0.242, 0.163, 0.155; 0.251, 0.170 ps | schematic |
| Quadrature error, no mismatch | (4 ps over 24 seeds, not built) | tt, ss_hot, ss_cold, ff_cold | 0.45, 0.40, 0.45, 0.49 ps | schematic |
| Replica spacing ck0 to ck180, ck90 to ck270 (project rows) | within ±1 ps | tt, ss_hot, ss_cold, ff_cold | 0.11 ps or less, no mismatch | schematic |
| Mux edge jitter with PRBS, worst slot / replica high time with 1010 (project rows) | at most 2 ps / 122 to 128 ps | tt, ss_hot, ss_cold, ff_cold; ss_hot doubled wires | 0.110, 0.316, 0.087, 0.039; 0.244 ps / 124.39 to 125.01 ps | schematic |
| Receive phase span / largest step / reversals (project rows) | 246 to 254 ps / at most 4 ps / 0 | tt, ss_hot, ss_cold, ff_cold | 246.8 to 247.1 ps / 3.07 to 3.49 ps / 0 | schematic |
| RC-CR q after i (project row) | 62.5 ± 1 ps | tt, ss_hot, ss_cold, ff_cold | 61.55, 65.33 (not met), 65.40 (not met, block run), 59.93 (not met) ps | schematic |
| Sampling clock high time, nominal / worst of 24 seeds after trim (project rows) | 125 ± 2 / 125 ± 4 ps | tt, ss_hot, ss_cold, ff_cold | 126.69, 125.78, 126.10, 126.43 / 125.56, 123.94, 125.86, 124.30 ps (ss_cold and ff_cold mended) | schematic |
| Slicer trim reversals / shorter reach from code 32 (project rows) | 0 / at least 45 mV | every corner | 0 / 47.9 to 61.1 mV | schematic |
| Trained lanes / symbol errors / symbols a lane | 16 / 0 / at least 1,000,000 | tt; ss_hot (mended) | 16 / 0 / 1,000,256; 16 / 0 / 1,000,256 (eye 51.26 mV, margin 0.515 UI) | model |
| Horizontal margin at 1e-12 (stretch, estimate) | at least 0.2 UI | tt | 0.574 UI, with 0.93 ps rms random jitter (transmit chain only) and 2.11 ps deterministic jitter from block runs | model |
| Logic bench failures / reset unknowns | 0 / 0 | (no corner) | 0 of 139 checks / 0 | Verilated logic and model; Icarus on the Yosys netlist |

The trained lane carries PRBS7 with no symbol error at every corner, with doubled wires too (ff_cold in the mended run), and the model's eye agrees with the transistors' within 6.3 %. The mux's merge node no longer keeps charge from earlier symbols (mux edge jitter 0.04 to 0.32 ps rms against 7.3 ps at ss_hot before), the receive interpolator is differential with 128 codes and a reset, and the model takes the slicers' measured offsets and the slicer clock's measured duty error. The lane still misses its own rows for start, cost and size, the slicer clock's period jitter, and the RC-CR spacing at the slow and fast corners. The design notes give each attempt with its figures.

![Loss and far-end crosstalk of the package channel](doc/img/channel_loss.png)

![Eye at the slicer input, tt](doc/img/eye_tt.png)

Both plots are drawn with matplotlib by `make plots`, which CI runs after the sign-off. The eye is from the tt lane run of the CI run of revision c3c4ba7, over the symbols it compared, and the channel loss from the channel check.

### CI time

`.ci/run` prints the time of each stage and the total CPU time of its children. The clean-clone run of revision c3c4ba7 on 8 cores took 3,855 s (64 minutes) and 352.8 CPU-minutes: install 20 s, build 71 s, kit tables 46 s, `make test` 118 s, the sign-off 3,560 s and the plots 40 s. Each lane corner took 1,163 to 1,508 CPU seconds of ngspice at the 5 ps step (31.8 to 41.2 CPU seconds a simulated nanosecond with every core busy) plus about 4 CPU-minutes of block runs and training. The model bench stopped early at five of its six runs, and the mends add those runs (about 10 CPU-minutes each) and a 3 ps lane step (about a tenth more), so a whole run of the mended revision is expected near 400 CPU-minutes. It was not run whole in this change. This is over the 300 CPU-minutes and 45 minutes allowed and the 220 aimed for, and a 2-core machine would not finish within CI's 120 minutes.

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
