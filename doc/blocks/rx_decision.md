# Receive decision: threshold DAC and slicers

## Threshold DAC

Each of the three outputs of `threshold_dac` is a 9-bit R-2R ladder between the rails with R = 3 kΩ. Every 2R arm is driven by an inverter switch (267 NMOS and 361 PMOS fins, 20 Ω at tt) behind an 8-fin predriver, so a bit costs 4 transistors and an output 36. A 2R termination goes to vss, and a load of 512/188 R from the output to vss scales the span to 512/700 of vdd. A step is then vdd/700 (1.00 mV at 0.70 V) and stays ratiometric, th_k = code_k x vdd/700. The ladder's source resistance is R at every code, so the load scales every code alike, and the output sees 0.73 R (2.2 kΩ) against its 200 fF. Each arm resistor is 22 Ω short of 2R, which centres the major-carry error between ss_hot and ff_cold.

| Pin | Meaning | Load |
|---|---|---|
| ck_b (c0_0 ... c2_8) | code bit b of output k, b = 0 is the LSB, static CMOS levels | one 8-fin predriver |
| th0, th1, th2 | threshold outputs | source resistance 2.2 kΩ into 200 fF, a time constant of 434 ps at tt and 539 ps at ss_hot |

Two slicers on an output, clocked on clk and clkb, hold its level 0.64 mV low at their decisions at tt, the same for even and odd decisions, so it acts as a fixed threshold offset that the level sweep reads with the levels.

## StrongARM slicer

`strongarm_slicer` is a StrongARM comparator with a PMOS input pair, a tail switched by the inverted clock, NMOS reset of the four internal nodes while `clk` is low, and a NAND set-reset latch behind two inverters. It decides on the rise of `clk` and `q` is high when `in` is above `ref`. `q` and `qb` are rail to rail and hold until the next decision.

While `cal` is low, `in` reaches the pair through a transmission gate and `ref` reaches the other gate through an identical gate that is always on, so both gates see the same kickback network. When `cal` is high, the input gate is disconnected from `in` and tied to `ref`, so the pad stays isolated from the DAC output during calibration.

The offset trim steers current from the tail to one drain node or the other. Each branch is a switch at the tail end and a current device whose gate is `gtrim`, which follows `ref` through a 1-fin gate and holds 100 fF, so the trim current tracks the pair current over thresholds while its own kickback stays off the DAC output. Bits 1 to 3 enable a branch of 2^(b-1) fins on the in side and disable the matching branch on the ref side. Bit 0 is one fin on the in side alone, and a fixed fin on the ref side balances code 32. Bits 4 and 5 are three equal units of 8 fins, each with an in-side and a ref-side half, and the code's upper two bits set how many units sit on the in side.

The trim therefore has no binary carry larger than 7 fins against one 8-fin unit. The first cut weighted bits 4 and 5 at 8 and 16 fins, so code 32 moved 16 fins against 15 and tripped 9 to 9.5 mV below code 31 at the bottom threshold (tt and ss_hot). Every branch node carries 0.15 fF a fin, so each unit loads its drain node like the binary branches of the same fins.

The slicer holds no decode. The logic drives bits 1 to 3 true, bits 0 to 3 complemented, and the three units with their complements (`slicer_trim_b`, `slicer_unit` and `slicer_unit_b` of `gorva_logic`, decoded from the 6-bit register value), and `benches/slicer/pins.sh` writes the same levels for a code in every bench.

| Pin | Meaning | Load |
|---|---|---|
| in | data input from the far-end pad, 0 to 0.37 V | see the results table |
| ref | threshold from the DAC | gates of the ref side and of `gtrim`, no DC current |
| clk | decides on the rise | see the results table |
| trim1, trim2, trim3 | bits 1 to 3 of the trim code, high turns the ref-side branch off | switch gates of 1, 2 and 4 fins with 1 fF a fin, static |
| trimb0 ... trimb3 | complements of bits 0 to 3, low turns the in-side branch on | switch gates of 1, 1, 2 and 4 fins with 1 fF a fin, static |
| unit1, unit2, unit3 | thermometer of bits 4 and 5, unit k is high when code / 16 is at least k, high turns its ref-side half off | 8-fin switch gate with 8 fF, static |
| unitb1, unitb2, unitb3 | complements of the units, low turns the in-side half on | 8-fin switch gate with 8 fF, static |
| cal | high ties the input gate to `ref` | 1-fin inverter plus 1-fin gates, static |
| q, qb | decision, valid at the decision time after the rise of `clk`, held for one period | sized for two retimer flip-flop inputs |

## Sizing basis

| Device | Fins or value | Target and equation |
|---|---|---|
| Nin, Nref (pair) | 40 | offset σ = 25 mV x sqrt(2/40) = 5.6 mV for the pair, below 12 mV with the latch share |
| Nlpin, Nlpref | 8 | 25 mV x sqrt(2/8) = 12.5 mV, divided by the pair's gain of about 3 at the latch input |
| Nlnin, Nlnref | 6 | 25 mV x sqrt(2/6) = 14 mV, divided by the same gain |
| Ntail | 72 | tail drop below 60 mV with the pair (80 fins) and the trim (32 fins) conducting |
| trim branches | 1 (in side only), 1, 2 and 4 fins, three 8-fin units on each side, and a fixed 1-fin ref branch | 32 fins of difference against the 40-fin pair reach ±45 mV at the top threshold. The register drives the switch gates, each held by 1 fF of decoupling a switch fin |
| Nckn, Nckp | 6 | drives the 72-fin tail gate and the resets within about 8 ps |
| Nrdin, Nrdref | 6 | clears the drain nodes within the low phase. With 2 fins the residue of the last decision made code 32 trip 4.75 mV below code 31 at the top threshold at ss_hot |
| Ctrim | 100 fF | kickback of the trim gates held to about 10 mV on `gtrim` |
| R | 3 kΩ | output time constant near 0.44 ns with 200 fF, ladder power 0.42 mW for three outputs at tt |
| switches | 267 NMOS, 361 PMOS | 20 Ω at tt, a third of a percent of the 6 kΩ arm |
| predriver | 8 fins | switch gates set within about 100 ps of a start from zero |
| cout | 200 fF | kickback of two slicers 0.64 mV at tt |

## Transistor counts

| Block | MOS |
|---|---|
| threshold_dac | 108 (36 per output: 9 bits of predriver and switch) |
| strongarm_slicer | 63 |

Neither block uses kit standard cells.

## Benches

`benches/dac.sh` is the sign-off command bench for the DAC. Its deck `benches/dac/sweep.sp` solves 512 operating points. At point c, output k takes code (c + 171 k) mod 512, so every output visits every code while the three outputs sit on different segments. Each point sets the code bits with `alterparam`, resets the circuit so the `.nodeset` of every bit complement follows its bit, and runs `op`. A corner takes about 100 CPU-seconds, which is over the 1 CPU-minute aim, so the sign-off row must allow it. `benches/dac/codes.awk` undoes the offset and `benches/dac/steps.awk` prints `step_max_mv`, `step_min_mv` and `range_mv`. Both refuse a missing, repeated or garbled sample. `make test-rx-decision` runs their tests on the cases in `tests/cases/dac_*`.

`benches/slicer.sh` is the sign-off command bench for the slicer. It bisects the trip point on both sides of every carry of the low four bits in each half of the code (1 to 2, 3 to 4, 7 to 8, 15 to 16, 31 to 32, 33 to 34, 35 to 36, 39 to 40 and 47 to 48) at both thresholds, and codes 0, 62 and 63 at the top threshold. Each deck holds the slicers of one carry with their own inputs and ideal thresholds, and every round of the bisection is a 400 ps transient with two decisions. The first decision starts from zero on every node and only sets up the second, which is read from the sign of `oref` minus `oin`. Ten rounds in a window of ±128 mV resolve 0.25 mV (0.5 mV for codes 0 and 63 in ±256 mV). The tool `slicer_trim` refuses a trip point at the edge of its window, a garbled or repeated line and a missing centre, and prints these figures:

| Figure | Meaning |
|---|---|
| `slicer_trim_reversals` | carries at either threshold whose trip point moves down as the code rises, 0 expected |
| `slicer_trim_carry_step_min_mv` | smallest step at a carry, either threshold |
| `slicer_trim_step_max_mv` | largest step between adjacent measured codes at the top threshold |
| `slicer_trim_range_mv` | shorter of the reach from code 32 down to code 0 and up to code 63 at the top threshold |

`make test-slicer` runs the tool's tests on the cases in `tests/cases/slicer_trim_*`. A corner costs about 160 to 225 CPU seconds.

The slicer also has block benches under `benches/blocks/`, which you run with `benches/ngrun CORNER DECK RUNDIR strongarm_slicer`.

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
| Slicer decision time at 2 mV, top threshold (ps) | 67.3 | 88.4 | 88.3 | 52.6 | at most 90 at ss_cold |
| Trim reversals at the carries, both thresholds | 0 | 0 | 0 | 0 | 0 |
| Smallest carry step, both thresholds (mV) | 1.50 | 1.25 | 1.50 | 1.50 | |
| Trim offset at code 32, top threshold (mV) | +0.88 | +0.62 | +1.12 | +0.88 | |
| Trim reach from code 32 to code 0, top threshold (mV) | 57.1 | 47.9 | 59.4 | 61.1 | at least 45 |
| Trim reach from code 32 to code 63, top threshold (mV) | 93.9 | 80.6 | 97.6 | 99.4 | at least 45 |
| Trim step from code 31 to 32, top threshold (mV) | 2.25 | 1.75 | 2.25 | 2.25 | |
| Largest trim step, top threshold (mV) | 5.38 | 5.12 | 5.38 | 6.12 | |
| Trim step from code 31 to 32, bottom threshold (mV) | 3.25 | 3.25 | 2.75 | 3.75 | |

The trim rows come from `benches/slicer.sh` on the schematic with the thermometer units. Offsets are the trip point minus the threshold, so they include the systematic offset of the nominal slicer. The step grows away from code 32 and is largest from code 62 to 63 at the top threshold, and at the bottom threshold it is 1.2 to 2 times its value at the top. The reach below code 32 at ss_cold is 47.9 mV, close to the 45 mV it must cover. The decision time and pin rows were measured on the same cell. The smallest DAC step at ss_hot (output 1, code 8) comes from switch leakage at 110 °C.

| Pin | tt |
|---|---|
| slicer `in`, reset state, 1 GHz | 2.56 fF |
| slicer `clk`, charge over one rising edge divided by vdd | 0.71 fF |

The decision time is counted from the 50 % rise of `clk` to `q` crossing vdd/2. A falling `q` is about 11 ps (tt) later than a rising one, and the numbers above are the slower of the two. `q` is valid from that time until the next rise of `clk`, 250 ps later.

## Open items

- The trim step from code 31 to 32 is 2.25 mV at the top threshold (1.75 mV at ss_cold) against the 1.4 mV of the plan.
- The sign-off bench reads only the carries of the low four bits. The other carries (5 to 6, 9 to 10 and so on) move the same branches at another unit count and are not simulated.
- The model table's slicer deck reads the first decision after a start from zero. At tt it gives an offset of 12.6 mV and a step of 3.28 mV a code at the top threshold, where the sign-off bench's trip points at codes 16 and 48 give 4.6 mV and 2.17 mV a code on the same line, so the model's slicer table is off by that much.
- No mismatch run was made, so the raw offset σ of 5.6 mV (pair) and about 8 mV with the latch share is an estimate from 25 mV/√nfin.
- No run with `wire_scale` = 2 was made for either block.

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
