# Receive decision: threshold DAC and slicers

## Threshold DAC

`threshold_dac` holds one resistor string from vss to vdd and three identical outputs. The string has 32 segments of `rcoarse` (1 kΩ) between the coarse nodes `s00` (vss) and `s32`, and 11.75 `rcoarse` from `s32` to vdd, so a segment is 16/700 of vdd (16 mV at 0.70 V) and every output is ratiometric, th_k = code_k x vdd/700.

Each output (`dac_output`, nested in the block) selects one segment with two 5-bit trees, one for its low end and one for its high end, driven by code bits 4 to 8. A fine sub-string of 16 resistors of `rfine` (100 kΩ) hangs across the two selected ends, and a 4-bit tree of transmission gates on bits 0 to 3 taps it. The output carries 1 pF (`cout`) against slicer kickback.

The coarse switches carry the sub-string current, so their resistance adds to the ends of the sub-string. The step from the last code of one segment to the first of the next is about (1 + (Rlow + Rhigh)/rfine) mV, which is why `rfine` is 100 kΩ and the coarse switches have 8 fins. The sub-string loads its segment by rcoarse/1.6 MΩ, which is 0.06 % per output. A coarse switch is an NMOS where all codes through it are at most 288, a PMOS where they are all at least 400, and a transmission gate in between, so no switch has less than about 0.3 V of drive at 0.665 V.

| Pin | Meaning | Load |
|---|---|---|
| ck_b (c0_0 ... c2_8) | code bit b of output k, b = 0 is the LSB, static CMOS levels | one 1-fin inverter plus up to 32 switch gates of 8 fins, estimated at 20 fF for bits 4 to 8 and 3 fF for bits 0 to 3 (not simulated) |
| th0, th1, th2 | threshold outputs | source resistance up to about 0.45 MΩ, settles in about 2 µs after a code change |

Note that the output time constant is about 0.4 µs (up to 0.45 MΩ into 1 pF). When the logic changes a code, it must wait at least 2 µs (1,000 word clocks) before it trusts a slicer decision against the new threshold.

## StrongARM slicer

`strongarm_slicer` is a StrongARM comparator with a PMOS input pair, a tail switched by the inverted clock, NMOS reset of the four internal nodes while `clk` is low, and a NAND set-reset latch behind two inverters. It decides on the rise of `clk` and `q` is high when `in` is above `ref`. `q` and `qb` are rail to rail and hold until the next decision.

While `cal` is low, `in` reaches the pair through a transmission gate and `ref` reaches the other gate through an identical gate that is always on, so both gates see the same kickback network. When `cal` is high, the input gate is disconnected from `in` and tied to `ref`, so the pad stays isolated from the DAC output during calibration.

The offset trim steers binary-weighted current from the tail to one drain node or the other. Bit b enables a branch of weight 2^(b-1) fins on the in side and disables the matching branch on the ref side (bit 0 is a stack of two 1-fin devices, half a unit). A fixed half unit on the ref side balances code 32. The trim devices take their gate from `gtrim`, which follows `ref` through a 1-fin gate and holds 100 fF, so the trim current tracks the pair current over thresholds while its own kickback stays off the DAC output.

| Pin | Meaning | Load |
|---|---|---|
| in | data input from the far-end pad, 0 to 0.37 V | see the results table |
| ref | threshold from the DAC | gates of the ref side and of `gtrim`, no DC current |
| clk | decides on the rise | see the results table |
| trim0 ... trim5 | offset trim, trim0 is the LSB. Raising the code raises the trip point, 32 is the centre | one 1-fin inverter plus switch gates, static |
| cal | high ties the input gate to `ref` | 1-fin inverter plus 1-fin gates, static |
| q, qb | decision, valid at the decision time after the rise of `clk`, held for one period | sized for two retimer flip-flop inputs |

## Sizing basis

| Device | Fins or value | Target and equation |
|---|---|---|
| Nin, Nref (pair) | 40 | offset σ = 25 mV x sqrt(2/40) = 5.6 mV for the pair, below 12 mV with the latch share |
| Nlpin, Nlpref | 8 | 25 mV x sqrt(2/8) = 12.5 mV, divided by the pair's gain of about 3 at the latch input |
| Nlnin, Nlnref | 6 | 25 mV x sqrt(2/6) = 14 mV, divided by the same gain |
| Ntail | 72 | tail drop below 60 mV with the pair (80 fins) and the trim (32 fins) conducting |
| trim units | 0.5, 1, 2, 4, 8, 16 fins | 32 fins in all against 40 in the pair, the ratio that reaches ±45 mV at the top threshold |
| Nckn, Nckp | 6 | drives the 72-fin tail gate and the resets within about 8 ps |
| Ctrim | 100 fF | kickback of the trim gates held to about 10 mV on `gtrim` |
| rcoarse | 1 kΩ | loading of a segment by three sub-strings, 3 x 1 kΩ/1.6 MΩ, below 0.2 % |
| rfine | 100 kΩ | boundary step 1 + (Rlow + Rhigh)/rfine mV below 1.3 mV with Rlow + Rhigh up to 30 kΩ |
| coarse switches | 8 fins | about 4 kΩ a level at 0.33 V and ss_cold, five levels in series |
| fine switches | 2 fins | no DC current, only settling |
| cout | 1 pF | slicer kickback on `ref` below 1 mV (100 fF let `ref` move by 8 mV and hold the decision) |

## Transistor counts

| Block | MOS |
|---|---|
| threshold_dac | 693 (231 per output: 118 in transmission gates, 69 NMOS and 26 PMOS switches, 18 in bit inverters) |
| strongarm_slicer | 76 |

Neither block uses kit standard cells.

## Benches

`benches/dac.sh` is the sign-off command bench for the DAC. Its deck `benches/dac/sweep.sp` solves 512 operating points. At point c, output k takes code (c + 171 k) mod 512, so every output visits every code while the three outputs sit on different segments. Each point sets the code bits with `alterparam`, resets the circuit so the `.nodeset` of every bit complement follows its bit, and runs `op`. A corner takes about 100 CPU-seconds, which is over the 1 CPU-minute aim, so the sign-off row must allow it. `benches/dac/codes.awk` undoes the offset and `benches/dac/steps.awk` prints `step_max_mv`, `step_min_mv` and `range_mv`. Both refuse a missing, repeated or garbled sample. `make test-rx-decision` runs their tests on the cases in `tests/cases/dac_*`.

The slicer has three block benches under `benches/blocks/`, which you run with `benches/ngrun CORNER DECK RUNDIR strongarm_slicer`.

| Deck | What it prints |
|---|---|
| rx_decision_slicer_time.sp | `decision_time_ps`, the worst of four decisions at ±2 mV (`vover`) from the 50 % rise of `clk` to `q` crossing vdd/2 |
| rx_decision_slicer_trim.sp | trip offsets of codes 0, 31, 32, 33 and 63, `trim_step_mv` (half the offset from code 31 to 33) and the range down and up from code 32 |
| rx_decision_slicer_pins.sp | `in_pin_ff` (1 GHz, reset state) and `clk_pin_ff` (charge over one rising edge) |

The threshold is the parameter `vth`, 0.4167 vdd for the top threshold and 0.0833 vdd for the bottom one. Each slicer's `ref` comes from a source through 400 kΩ with 1 pF, which stands for a DAC output. The outputs carry stand-ins for the retimer inputs (2-fin inverters or 1.5 fF), because `rx_retimer` was not ready and the kit flip-flop netlist made the transient very slow (see below).

## Results

Every figure below is from a transistor-level run of the schematic with the corner's models, vdd, temperature and resistor and capacitor spread, and `wire_scale` = 1. No run with doubled wire loads and no mismatch run was made.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| DAC largest step (mV) | 1.159 | 1.135 | 1.170 | 1.187 | at most 1.5 |
| DAC smallest step (mV) | 0.970 | 0.930 | 0.667 | 1.029 | at least 0.5 |
| DAC span, smallest output (mV) | 510.9 | 485.3 | 485.2 | 536.4 | at least 400 |
| Slicer decision time at 2 mV, top threshold (ps) | 64.5 | 83.5 | 81.5 | 50.9 | at most 90 at ss_cold |
| Trim offset at code 0, top threshold (mV) | −69.8 | −56.6 | −73.1 | −71.1 | reach −45 |
| Trim offset at code 40, top threshold (mV) | +22.5 | +18.7 | +24.9 | +24.0 | |
| Trim step around code 32, top threshold (mV) | 0.75 | 0.5 | 1.25 | 0.75 | |
| Trim offset at code 31, bottom threshold (mV) | −1.5 | +0.5 | | | |
| Trim offset at code 32, bottom threshold (mV) | −11.0 | −8.5 | | | |
| Trim offset at code 33, bottom threshold (mV) | −7.5 | −5.0 | | | |

Offsets are the trip point minus `ref`, so they include the systematic offset of the nominal slicer. At the top threshold the trip point at code 32 was within 4 mV of `ref` at every corner (the ramp resolves 0.5 mV within 15 mV of `ref` and about 10 mV outside). Offsets beyond ±15 mV, such as those at code 40, are quantised to that coarser ramp. At code 63 the slicer did not trip with the input 300 mV above `ref` at tt and ss_cold, so the upward range reaches +45 mV somewhere between codes 40 and 63, where the step grows well beyond its value at the centre. The trim is therefore strongly nonlinear above code 40, and a slicer with a raw offset near −45 mV will be trimmed with steps of several mV. The smallest DAC step at ss_hot (output 1, code 8) comes from switch leakage at 110 °C.

| Pin | tt |
|---|---|
| slicer `in`, reset state, 1 GHz | 2.56 fF |
| slicer `clk`, charge over one rising edge divided by vdd | 0.71 fF |

The decision time is counted from the 50 % rise of `clk` to `q` crossing vdd/2. A falling `q` is about 11 ps (tt) later than a rising one, and the numbers above are the slower of the two. `q` is valid from that time until the next rise of `clk`, 250 ps later.

## Open items

- At the bottom threshold the trim is not monotonic at the 31 to 32 carry: code 32 trips about 9 mV below code 31 at tt and ss_cold. The five small branches deliver more current than the 16-fin branch when the pair runs in strong inversion. A search that stops at the first toggle can leave up to about 10 mV there, which is the specification's limit for the residual offset. The branch weights must be corrected (for example by sizing the 16-fin switch above its current device) and rechecked at the bottom threshold.
- At the bottom threshold code 0 did not trip within 300 mV below `ref`, so the bench prints no downward range there and its run fails. The bottom-threshold range was not measured at ss_hot and ff_cold.
- The upward trim range is not measured beyond code 40. Code 63 did not trip with the input 300 mV above `ref` at the top threshold.
- No mismatch run was made, so the raw offset σ of 5.6 mV (pair) and about 8 mV with the latch share is an estimate from 25 mV/√nfin.
- No run with `wire_scale` = 2 was made for either block.
- The DAC bench takes about 100 CPU-seconds a corner, above the 1 CPU-minute aim.

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
