# Gorva

Gorva is one lane of a 16-lane die-to-die link for chiplets on an organic package. Each lane sends PAM4 at 8 GBd (16 Gb/s) beside one forwarded clock. It is a pre-layout design on the predictive ASAP7 low-threshold FinFET models at 0.7 V ±5 % from 0 to 110 °C, drawn at transistor level as hand-written SPICE.

```
 bench I/Q 2 GHz                                                     far end
      |                                                                 
  cml_clock_buffer x2 -- clock_line 1 mm x4 --+-- c2c x2 -- clock_chain x4 --> ck0 ck90 ck180 ck270
                                              |                                   |
                                              +-- (t08) replica c2c, chains       v
  logic nibbles --> kit buffers --> mux4 x4 (MSB, MSB post, LSB, LSB post) --> driver_slice x48 eq. --> pad
                                    replica mux4 x2 (1010) --> clock driver --> pad       |
                                                                                 20 mm channel x2
                                                                                          |
  pad + termination --> clock_receiver --> rccr_quadrature --> rx_phase_interpolator --> spine 1 mm
                                                                                   |
  pad + termination --> strongarm_slicer x6 (threshold_dac) --> rx_retimer x6 <-- slicer_clock_buffer
```

The transmit side serialises the MSB and LSB planes with quarter-rate 4:1 muxes into a segmented single-ended SST driver with one post-cursor tap. Two replica muxes sending 1010, one on each plane of the clock driver, launch the 4 GHz forwarded clock, so its edges track the data. The far end terminates each pin in 50 Ω, splits the forwarded clock into quadrature phases in an RC-CR network, places the sampling edge anywhere in the clock period with a 64-code phase interpolator, and decides each symbol with six half-rate StrongARM slicers against R-2R threshold DACs.

SystemVerilog logic under `rtl/` serves 16 lanes at 500 MHz: PRBS7 generator and checker, 16:4 and 4:16 stages, the register block and a training sequencer (offset calibration, level sweep with level trim, thresholds, phase sweep with an eye scan of each threshold). The C++ model under `model/` wraps the Verilated logic and runs 16 lanes symbol by symbol from tables that block runs make at the same corner, so the lane bench runs the transistors with codes that the logic found on the model.

The blocks are described in [circuits/README.md](circuits/README.md), the design failures met along the way in [doc/design_notes.md](doc/design_notes.md), and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Getting started

You need the machine's EDA image: ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project uses and does not contain. The Debian packages it builds with are installed by `scripts/install_deps.sh`, which both commands below run first.

```
make lane      # build everything, then the whole transistor lane at the typical corner
make test      # build everything, then the unit tests and the netlist checks
```

`make lane CORNER=ss_cold` runs another corner. A corner of `make lane` takes about 30 to 40 minutes: about 2 CPU-minutes of block runs for the model, half a minute of training 16 lanes on the model, and then the 38.6 ns transistor run, which prints nothing until it ends. Its last lines are the sign-off command's verdict on each lane row at that corner. A missed row makes `make lane` end with a non-zero exit status, and a met one prints `met on the schematic`.

`.ci/run` builds everything, runs `make test` and then `signoff run signoff/gorva.toml`, the whole sign-off at every corner, and prints the time of each stage and the total CPU time. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing row is on the list of open items in `signoff/pending`, which CI prints.

## Results

Every transistor figure below comes from a simulation of the schematic (transistors with junction areas and estimated wire loads, no layout), and every model figure from the C++ model on tables that block runs made at the same corner. The run is the whole of `.ci/run` on a clean clone of revision dede4db (`signoff run signoff/gorva.toml`, 8 cores), which ended in SIGNOFF OPEN, except where the row names another. Rows not met are listed in `signoff/pending` with their reasons.

| Figure | Limit | Corners | Value | Source |
|---|---|---|---|---|
| Symbol errors, trained lane, PAM4 PRBS7 through pads and channel | 0 | tt, ss_hot, ss_cold, ff_cold | 0, 1 (not met), 0, 0 | schematic |
| Symbols compared | at least 254 | every corner | 264 to 265 | schematic |
| Smallest eye height at the slicer input | at least 25 mV | ss_hot, ss_cold | 37.54, 45.05 mV | schematic |
| Smallest eye width at the slicer input | at least 0.3 UI | ss_hot, ss_cold | 0.520, 0.584 UI | schematic |
| Lane with doubled wires: symbol errors, eye height, eye width | 0, at least 25 mV, at least 0.3 UI | ss_hot; ss_cold | 39 (not met), 33.49 mV, 0.496 UI; 2 (not met), 43.00 mV, 0.592 UI | schematic |
| Energy | at most 1.3 pJ/bit | tt | 0.406 pJ/bit | schematic |
| Model eye against the transistor eye | at most 20 % | tt, ss_hot, ss_cold, ff_cold | 9.8, 40.4, 24.4, 5.2 % (not met at ss) | model and schematic |
| Slicer clock alternation (project row) | at most 2 ps | tt, ss_hot, ss_cold, ff_cold | 2.37, 3.35 (both not met), 1.48, 1.23 ps | schematic |
| Level mismatch ratio after trim, code from the logic's loop on the model | at least 0.95 | tt, ss_hot, ss_cold, ff_cold; ss with doubled wires | 0.9953, 0.9777, 0.9951, 0.9991; 0.9809, 0.9778 | schematic |
| De-emphasis, post tap off | at most 0.1 dB | every corner | -0.058 to -0.038 dB | schematic |
| Largest de-emphasis / largest step / reversals | at least 4.0 dB / at most 0.6 dB / 0 | every corner | 4.570 to 4.615 dB / 0.520 to 0.524 dB / 0 | schematic |
| Unit-equivalent driver segments | 48 | every corner | 48 | schematic |
| DAC largest step / smallest step / span | at most 1.5 mV / at least 0.5 mV / at least 400 mV | every corner | 0.95 to 1.17 / 0.86 to 1.05 / 485.4 to 536.6 mV | schematic |
| Random jitter at the mux clock pins | at most 0.35 ps | tt, ss_hot, ff_cold; ss_hot doubled wires | 0.177, 0.244, 0.156; 0.253 ps | schematic |
| Quadrature error, no mismatch | (4 ps over 24 seeds, not built) | tt, ss_hot, ff_cold | 0.39, 0.47, 0.39 ps | schematic |
| Replica spacing ck0 to ck180, ck90 to ck270 (project rows) | within ±1 ps | tt, ss_hot, ff_cold | 0.002 ps or less, no mismatch | schematic |
| Mux output alternation | (none) | tt, ss_hot, ff_cold | 0.000 to 0.001 ps | schematic |
| Receive phase span / largest step / spine edge (project rows) | 246 to 254 ps / at most 4 ps / at most 40 ps | tt, ss_hot, ff_cold | 248.9, 251.6, 248.2 ps / 4.89, 6.07, 5.31 ps (not met) / 23.7, 36.2, 16.9 ps | schematic |
| Trained lanes / symbol errors / symbols a lane | 16 / 0 / at least 1,000,000 | every corner | 16 / 0 / 1,000,256 | model |
| Horizontal margin at 1e-12 (stretch, estimate) | at least 0.2 UI | every corner | 0.584 to 0.624 UI, with an assumed 0.5 ps rms random and 2 ps deterministic jitter | model |
| Model speed | (none) | every corner | 1.6 to 2.0 million symbols a second on one core, with every core busy | model |
| Logic bench failures / reset unknowns | 0 / 0 | (no corner) | 0 of 139 checks / 0 of 1,593 output bits | Verilated logic and model; Icarus on the Yosys netlist |

The trained lane now carries PRBS7 with no symbol error at tt, ss_cold and ff_cold. At ss_hot three symbols err on the top threshold, which training on the model places about 10 mV above the transistor eye centre, because the model's eye at ss_hot is wider than the transistors' (52.7 mV against 29.4 mV). With doubled wires the slicer clock reaches its final phase only at about 7.6 ns at ss_hot, after the 5 ns from which the lane compares, so that comparison does not align, and ss_cold makes 5 errors. The design notes (Whole lane, attempts on the trained lane) give each attempt with its figures.

![Loss and far-end crosstalk of the package channel](doc/img/channel_loss.png)

![Eye at the slicer input, tt](doc/img/eye_tt.png)

The eye plot is from a tt lane run of an earlier revision, drawn by `tools/lane/plot_eye.sh`, and has not been drawn again from the trained lane.

### CI time

`.ci/run` prints the time of each stage and the total CPU time of its children. The clean-clone run of revision dede4db on 8 cores took 3,311 s (55 minutes) and 335.6 CPU-minutes: install 14 s, build 38 s, kit tables 30 s, `make test` 27 s, and the sign-off 3,202 s. Each lane corner took 1,775 to 2,601 CPU seconds of ngspice (46 to 67 CPU seconds a simulated nanosecond with every core busy) plus about 3.5 CPU-minutes of block runs and training. This is over the 200 CPU-minutes aimed for, so a 2-core machine would not finish within CI's 120 minutes.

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
