# Gorva

Gorva is one lane of a 16-lane die-to-die link for chiplets on an organic package. Each lane sends PAM4 at 8 GBd (16 Gb/s) beside one forwarded clock. It is a pre-layout design on the predictive ASAP7 low-threshold FinFET models at 0.7 V ±5 % from 0 to 110 °C, drawn at transistor level as hand-written SPICE.

```
 bench I/Q 2 GHz                                                     far end
      |                                                                 
  cml_clock_buffer x2 -- clock_line 1 mm x4 --+-- c2c x2 -- clock_chain x4 --> ck0 ck90 ck180 ck270
                                              |                                   |
                                              +-- (t08) replica c2c, chains       v
  logic nibbles --> kit buffers --> mux4 x4 (MSB, MSB post, LSB, LSB post) --> driver_slice x48 eq. --> pad
                                    replica mux4 (1010) --> clock driver --> pad          |
                                                                                 20 mm channel x2
                                                                                          |
  pad + termination --> clock_receiver --> rccr_quadrature --> rx_phase_interpolator --> spine 1 mm
                                                                                   |
  pad + termination --> strongarm_slicer x6 (threshold_dac) --> rx_retimer x6 <-- slicer_clock_buffer
```

The transmit side serialises the MSB and LSB planes with quarter-rate 4:1 muxes into a segmented single-ended SST driver with one post-cursor tap. A replica mux sending 1010 launches the 4 GHz forwarded clock, so its edges track the data. The far end terminates each pin in 50 Ω, splits the forwarded clock into quadrature phases in an RC-CR network, places the sampling edge anywhere in the clock period with a 64-code phase interpolator, and decides each symbol with six half-rate StrongARM slicers against R-2R threshold DACs.

SystemVerilog logic under `rtl/` serves 16 lanes at 500 MHz: PRBS7 generator and checker, 16:4 and 4:16 stages, the register block and a training sequencer (offset calibration, level sweep with level trim, thresholds, phase sweep). The C++ model under `model/` wraps the Verilated logic and runs 16 lanes symbol by symbol from tables that block runs make at the same corner, so the lane bench runs the transistors with codes that the logic found on the model.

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

Every figure below comes from a simulation of the schematic (transistors with junction areas and estimated wire loads, no layout), named by the bench and corner that made it. No figure comes from the model, which is not built yet. Rows not met, or not yet judged, are listed in `signoff/pending` with their reasons.

| Figure | Limit | Corner | Value | Run |
|---|---|---|---|---|
| Symbol errors, PAM4 PRBS7 through pads and channel | 0 | tt | 0 in 61 symbols | 32-word lane, `signoff sim` (see below) |
| Symbols compared | at least 254 | tt | 61 (254 not met) | 32-word lane, `signoff sim` (see below) |
| Smallest eye height at the slicer input | at least 25 mV | ss_hot, ss_cold, tt | 45.7, 49.9, 59.0 mV | 32-word lane, `signoff sim` (see below) |
| Smallest eye width at the slicer input | at least 0.3 UI | ss_hot, ss_cold, tt | 0.616, 0.640, 0.688 UI | 32-word lane, `signoff sim` (see below) |
| Energy | at most 1.3 pJ/bit | tt | 0.363 pJ/bit | 32-word lane, `signoff sim` (see below) |
| De-emphasis, post tap off | at most 0.1 dB | all four, and wires 2x at ss | -0.002 to 0.000 dB | driver bench |
| Largest de-emphasis | at least 4.0 dB | all four, and wires 2x at ss | 4.663 to 4.676 dB | driver bench |
| Largest de-emphasis step | at most 0.6 dB | all four, and wires 2x at ss | 0.525 to 0.526 dB | driver bench |
| De-emphasis reversals | 0 | all four, and wires 2x at ss | 0 | driver bench |
| Unit-equivalent driver segments | 48 | all four | 48 | driver bench |
| Random jitter at the mux clock pins | at most 0.35 ps (slow corner) | ss_hot, ss_cold, ff_cold, tt | 0.243, 0.163, 0.154, 0.175 ps | clock bench |
| Quadrature error, no mismatch | (4 ps over 24 seeds, not built) | ss_hot, ss_cold, ff_cold, tt | 0.91, 0.94, 0.37, 0.53 ps | clock bench |
| DAC largest step | at most 1.5 mV | all four | 1.135 to 1.187 mV | dac bench |
| DAC smallest step | at least 0.5 mV | all four | 0.667 to 1.029 mV | dac bench |
| DAC span | at least 400 mV | all four | 485.2 to 536.4 mV | dac bench |
| Channel loss at 4 GHz | 5.0 ± 0.2 dB | (bench part) | 5.003 dB | `make test-channel` |
| Far-end crosstalk per neighbour | under 1 % | (bench part) | 0.53 % (step), 0.71 % (random PAM4) | `make test-channel`, and one PAM4 run |
| Pulse response against the inverse FFT of S21 | within 2 % of the peak | (bench part) | 0.15 % | `make test-channel` |

The driver, clock and dac figures were printed by `signoff sim signoff/gorva.toml BENCH` or by the same bench script run with the corner files of `benches/ngrun`, at the corners named. The clock bench's ff_cold figures come from `signoff sim`. Random jitter with doubled wires was 0.281 ps at ss_hot and 0.194 ps at ss_cold in a clock bench run made before the chains were resized for the real mux pins, and has not been repeated since. The largest receive phase trim step is 4.48 ps at ss_hot against the 4 ps of the plan.

![Loss and far-end crosstalk of the package channel](doc/img/channel_loss.png)

![Eye at the slicer input, tt](doc/img/eye_tt.png)

The lane figures come from 32-word runs (16.1 ns, about 60 symbols compared after 8 ns of settling) of the lane bench under `signoff sim signoff/gorva.toml lane --corner CORNER`, each on a clean clone, with the codes of `benches/lane/codes.sh`. Those runs used a 64-symbol alignment window, which 60 symbols cannot fill, so `lane_compare` was run again by hand on their files with the 32-symbol window the bench now uses. At tt the lane made no symbol error in 61 symbols. It made 2 errors at ss_hot and 2 at ss_cold, and with doubled wires 13 at ss_hot, 0 at ss_cold and 5 at tt, with the phase code derived at tt. At ff_cold the run stopped at 3.95 ns with a time step too small. The eyes were measured over about 41 symbols, so they are optimistic. A run of 254 symbols (`make lane-long`) has not reached its end. The tt run took 1,518 CPU seconds. The eye plot above is drawn from the tt run by `tools/lane/plot_eye.sh`.

### CI time

`.ci/run` prints the time of each stage. On a clean clone on 8 cores, `make test` took 82 s. The whole of `.ci/run` has not been run on this revision, because its sign-off stage runs the lane six times side by side at about 25 CPU-minutes each, beside six clock bench runs of about 13 CPU-minutes, and the session that made it ended first. An estimate from those figures is 40 to 50 minutes on 8 cores, against the 45 minutes aimed for.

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
