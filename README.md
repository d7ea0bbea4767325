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
  pad + termination --> clock_receiver --> rccr_quadrature --> rx_phase_trim --> spine 1 mm
                                                                                   |
  pad + termination --> strongarm_slicer x6 (threshold_dac) --> rx_retimer x6 <-- slicer_clock_buffer
```

The transmit side serialises the MSB and LSB planes with quarter-rate 4:1 muxes into a segmented single-ended SST driver with one post-cursor tap. A replica mux sending 1010 launches the 4 GHz forwarded clock, so its edges track the data. The far end terminates each pin in 50 Ω, moves the forwarded clock by a quarter period in an RC-CR network and a trimmed delay, and decides each symbol with six half-rate StrongARM slicers against a resistor-ladder threshold DAC.

The blocks are described in [circuits/README.md](circuits/README.md), the design failures met along the way in [doc/design_notes.md](doc/design_notes.md), and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Getting started

You need the machine's EDA image: ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project uses and does not contain. The Debian packages it builds with are installed by `scripts/install_deps.sh`, which both commands below run first.

```
make lane      # build everything, then the whole transistor lane at the typical corner
make test      # build everything, then the unit tests and the netlist checks
```

`make lane CORNER=ss_cold` runs another corner. `.ci/run` builds everything, runs `make test` and then `signoff run signoff/gorva.toml`, the whole sign-off at every corner. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing row is on the list of open items in `signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the levels tx_lane, rx_lane, clock_tree and lane |
| channel/ | the 20 mm package channel, its generator and its plot script |
| benches/ | the sign-off command's benches (lane, clock, driver, dac) and block testbenches |
| tools/ | the C++ measurement programs |
| sizer/, tables/ | the kit tables and the C++ sizer |
| tests/ | unit tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes, the review table and plots |
