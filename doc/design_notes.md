# Design notes

Every design failure met while the lane was built is kept here with its cause and its fix, block by block. An entry that is still open says so. Pins, sizing and measured figures of each block are in its own document under doc/blocks/.

## Transmit clock path

**Far-end edge over 50 ps.** With a 50 ohm load the far-end edge was 65 ps at tt. The line with its 16 tap loads gives 36 ps from an ideal 1 ohm driver at tt and about 45 ps at the slow corners, where R and C both grow. Lowering the load to 30 ohm (tail raised to 12 mA) brought tt to 57 ps, and a two-stage buffer (pre-amplifier into a 35 ohm output stage) gave 55 ps for more current. The edge still misses 50 ps at tt, ss_hot and ss_cold, and this is open.

Edge emphasis was tried in a scratch copy of the buffer, with the line's taps as 4 fF capacitors. A second pair with a 4 mA tail takes the input through 80 fF and 310 ohm to the input common mode (a 25 ps high-pass that tracks the line's RC over corners). It gave 47 ps at tt and 55 ps at ss_hot, against 56 ps and 67 ps without it. Its steady current lowers the output common mode by 60 mV, which moves the converter's bias and its rise-fall alignment, and swing fell to 0.29 V at ss_hot. It was not adopted, and it is the most promising fix once the converter is re-centred for the lower common mode.

**Swing below 0.30 V at ss_hot.** The tail is (vdd - Vgs) / rref, so the lower supply and higher threshold at ss_hot cut the current by more than the resistor spread returns. rref was lowered from 344 to 330 ohm, which gives 0.359 V at tt and 0.300 V at ss_hot.

**Converter rise against fall.** The first converter had outp rising 2.3 ps before outn fell, and the chain added about 0.7 ps, so the nominal quadrature error was 3 ps. The cause is the amplifier's common mode sitting off the first inverter's trip point, and the offset changed sign between corners (-2 to +1 ps). Cross-coupled keepers as strong as the output inverters now make outp and outn cross together. With the 24 fF pin estimate the chain's second stage needed one extra PMOS fin to align its rise with its fall, and the nominal error was 0.3 to 0.8 ps at every corner. After the chain was resized for the real mux4 pins, equal fins gave the best alignment (0.09 ps of duty error at tt, against 0.47 ps with one extra fin and 0.96 ps with two).

**Chain noise counted twice.** Holding the whole chain at the point where its output is at vdd/2 also puts the first inverter at its trip point, so the first stage's noise came through the second stage's gain (43 mV, about 1.6 ps). The chain is now two stages, each held at its own trip point in its own copy, and each counts only its own devices.

**Converter noise taken away from its crossing.** The noise deck held the whole converter at equal inputs at the far-end common mode. There the amplifier's outputs sit at 0.298 V at ss_hot, below the first inverters' trip point of 0.325 V, so yp and yn rested at 0.576 V, 0.23 V above the 0.346 V where they cross in the nominal transient, and the inverters' gain and noise were low (5.39 mV, 0.112 ps). The output stage sat at 0.144 V against its 0.312 V crossing. The bench now holds each converter stage in its own copy where its nodes cross in `path_nominal`, with the nodes after it held at their own crossings, and prints `noise_hold_offset_mv` (own row, at most 5 mV). Held there, the 2-fin first inverters gave 14.5 mV over 48.3 mV/ps (0.300 ps), and rj_ps was 0.350 at ss_hot, 0.360 at ss_hot with doubled wires, 0.291 at ss_cold and 0.298 at ss_cold with doubled wires, against 0.35 ps. The output stage gave 2.56 mV at its crossing, against 9.64 mV at the old point. In the front of the clock bench at ss_hot, first inverters of 3, 4 and 6 fins gave rj_ps 0.297, 0.270 and 0.242 ps, with duty_error_ps 0.60, 0.72 and 0.85 ps (0.55 ps with 2 fins). The converter now has 4 fins, which give rj_ps 0.175, 0.270, 0.224 and 0.125 ps at tt, ss_hot, ss_cold and ff_cold, and 0.277 and 0.231 ps at the slow corners with doubled wires. 6 fins were not taken, because they load xp more and raise the duty error further for 0.03 ps. The duty error at ss_cold rose from 0.53 to 0.91 ps, which has no row, and mux_high_time stays at 124.2 to 124.7 ps. The lane kept 0 symbol errors at every corner and with doubled wires, with smallest eyes of 52.12 to 57.21 mV (50.29 and 53.85 mV with doubled wires), and the slicer clock's alternation at ss_cold, a listed miss, went from 2.223 to 2.299 ps. These are schematic runs of the clock and lane benches (`signoff sim`) on the working tree.

**ngspice traps met here.** A `.meas` inside `.control` cannot use `{vdd/2}`, so the decks pass vdd in through `.csparam`. `.meas` does not take `v(a,b)`, so differential signals are `let` vectors. ngspice writes notes to stderr while printing to stdout, which split values in a shared log, so the testbench keeps the two apart.

**Chains sized for a 6 fF pin.** The chains were first sized for 24 fF a phase, the estimate used before mux4 existed, and gave an 11.5 ps edge on the real pins, which draw 4.5 to 4.9 fF a phase. The second stage went from 28 and 29 fins to 13 and 13.

**Noise operating point with mux4 on the pins.** With four mux4 blocks on a chain held at mid-rail, every clock pin of those latches sat at vdd/2, and the operating point failed through gmin and source stepping and ran for over 10 minutes. The noise deck now loads the chain copies with a capacitor equal to the pins' measured charge per volt, and the transient decks keep the real mux4 blocks.

**The lane stops at ff_cold, and ngspice blames the wrong node.** The whole lane stopped at ff_cold at 3.95 ns with a time step too small "at `ip`". The clock tree reproduces this alone, with no lane around it. Driven exactly as the lane deck drives it (50 ohm sources with 25 ps edges, KLU, Gear, abstol 1e-11, largest step 5 ps, `uic`), it stops at 61 ps at ff_cold, and at 462 ps at tt. Started at eight source delays 0.37 ps apart, it stopped in every one of the eight runs, between 52 ps and 564 ps. Every stop falls about 10 ps before a clock edge at the mux pins, while the converter and the chain of that phase switch. `ip` is only the first node in the list that ngspice checks for convergence, and the name says nothing about where the fault lies. Reversing the order of the four bench resistors made it name `in`. Putting the clock tree first made it name the drain of the logic clock inverter. With one node at a time moved to the head of the list, every node of the I path failed its check at the stop: `ip_near`, `ip_far`, the converter nodes, `ck0` and the inverter output. The Q nodes passed theirs.

**The CML buffer is not the cause.** With the buffer's four devices set to `igcmod=0`, the run still stopped at the same 61.48 ps. With a behavioural stand-in for the buffer (tanh steering into the same 30 ohm loads, scratch only) and no capacitance on its inputs, all eight runs stopped. With 5 fF to 50 fF of plain capacitance added on `ip`, `in`, `qp` and `qn`, the real buffer still stopped in one to four runs of eight. The 1145-fin pair, the 1336-fin tail and the 30 ohm loads were left as they are.

**Cause: 5 ps steps over the fastest edges, with the kit inverters' gate current.** The stop needs three things together: the fast corner, a largest step of 5 ps, and the kit inverters (`INVx1_ASAP7_75t_L`, the logic clock buffer and its dummies) with the kit model's gate tunnelling current. Taking away any one of them removed every stop in the same eight runs. Ensemble results at ff_cold, eight runs to 3 ns each:

| Change | Runs stopped |
|---|---|
| none | 8 of 8 |
| largest step 4 ps | 2 of 8 |
| largest step 3 ps | 0 of 8 |
| largest step 2 ps | 0 of 8 |
| kit inverters removed | 0 of 8 |
| `igcmod=0` in the kit inverters only | 0 of 8 |
| `igcmod=0` in their PMOS only, or NMOS only | 2 of 8, 8 of 8 |
| `igcmod=0` in the whole model card | 0 of 8 |
| inverters as two plain devices, no extracted network | 1 of 8 |
| extracted network without its capacitors | 4 of 8 |
| extracted resistors held at 1 ohm or more | 8 of 8 |
| 2.15 fF on `logic_ck0` and 0.15 fF on each dummy output | 2 of 8 |
| abstol 1e-10 or 1e-9 | 8 of 8 |
| `itl4=200` (one run) | stopped at the same point |

The gate current of a kit inverter is about 1 pA, so it cannot matter at a real operating point. Once a 5 ps step across a regenerating edge fails to converge, ngspice retries smaller steps from the failed iterate, and the BSIM-CMG model has no voltage limiting. The likely reading is that the exponential tunnelling terms dominate the tiny gate nodes of the extracted cell at such far-off voltages, so the retries never return. This is inferred from the ensemble and was not traced iteration by iteration. Ngspice does not report the node that actually failed.

**Fix: a largest step of 3 ps.** At 3 ps the clock tree with the four lane muxes, the replica mux on its TIE cells and the forwarded-clock driver into 50 ohm ran to 12 ns at every corner. In the clock tree alone, 3 ns took 9.6 CPU seconds on average at 3 ps, about what the runs at 5 ps that did not stop took (9.9 to 11.9 s), because steps of 5 ps were often rejected near the edges. The block testbench `benches/blocks/tx_clock_cml_steps.sp` runs the clock tree this way and fails if it stops early.

| Corner | Stop time reached | CPU |
|---|---|---|
| ff_cold | 12 ns of 12 ns | 275 s |
| tt | 12 ns of 12 ns | 270 s |
| ss_hot | 12 ns of 12 ns | 253 s |
| ss_cold | 12 ns of 12 ns | 255 s |
| ss_hot, wires 2x | 12 ns of 12 ns | 218 s |

The whole lane deck from the committed netlists of that time (before the new mux4 and threshold DAC), with only its largest step changed to 3 ps, ran the full 32-word run at ff_cold to 16.1 ns in 2,296 CPU seconds. The same deck at 5 ps stopped at 3.952 ns at `ip` after 606 CPU seconds, as the sign-off run had. Its symbols were not compared in that run. The same run at tt with 5 ps steps had taken 1,518 CPU seconds, so the smaller step may cost the lane up to half as much again.

**The logic clock inverter output carries no load in the clock tree.** The clock bench loads the logic clock buffer with an estimated 2 fF and gives every inverter output a 0.15 fF wire, but the clock tree leaves `logic_ck0` and the three dummy outputs bare. Adding the same loads cut the stops from 8 to 2 of 8, so it is not a fix on its own, but the tree and the bench should agree.

**Far-end edge still over 50 ps (open).** The buffer was not changed, so the far-end edge stays at 57.2 ps at tt and 66.5 ps at ss_hot and ss_cold in the clock bench. The block testbench above gives 47.0 ps (rise) and 41.1 ps (fall) at ff_cold with a swing of 399 mV, on the clock tree alone. Edge emphasis was not tried again.

**Own inverters in the clock tree allow the 5 ps step.** The logic clock buffer and its dummies are now 2-fin two-device inverters in the clock tree level, loaded as in the clock bench, and the other lanes' converter loads are input pairs on resistors. With both changes the steps testbench ran eight starts to 3 ns at a 5 ps largest step with no stop at every corner, both slow corners with doubled wires included. On the same tree with the kit inverters 4 of 8 starts stopped at ff_cold. The own inverters with the old tap loads stopped none but took 78 CPU seconds, against 48 with the new loads.

**Tap loads as input pairs.** The pair's drains go to 2,430 ohm, which puts them at the converter's 0.32 V at the crossing, and a 20 kohm bridge between the drains makes a full edge draw the converter's charge (1.101 fC against 1.098 fC at tt). With no bridge an edge drew 1.154 fC, and with 4.5 kohm 11 % too little. The crossing capacitance is 2.94 fF against the converter's 2.57 fF, which moves the line's edge charge of about 65 fC by well under 1 %.

**Bench windows were longer than the figures need.** The transmit path decks measured from 1 ns, the replica deck from 2.5 ns, the mux's PRBS deck from 2 ns, and the model's receive clock runs stopped at 5 ns. Measured earlier in the same runs, the path crossings moved by at most 0.018 ps at tt and 0.013 ps at ss_cold with doubled wires, and the replica's edges after 1 ns by at most 0.001 ps there. The slicer clock's edges of a 3.5 ns run matched those of the 5 ns run within 0.01 ps at tt and at ss_hot with doubled wires, while a 3 ns stop moved the largest less smallest period from 0.42 to 0.34 ps through the phase of the 3 ps step alone. The windows now start and stop there, which saved about 80 CPU s of the clock bench and 55 of the model bench at tt in paired runs of each deck.

## Transmit data path

**An X-line multiplier did not multiply the transistors.** The first driver put the 38 main slices in one instance with m=38. The levels came out at 0, 48, 99 and 154 mV with slow two-step edges. ngspice 45 multiplies resistors and capacitors inside a subcircuit by m but ignores m for OSDI devices (one BSIM-CMG device in a subcircuit with m=4 drew the current of one). The fix is the count parameter, which scales fins, junction areas, resistors and wire loads explicitly. Any block that relies on m for transistors has the same fault.

**The kit buffer stalled the transient.** A BUFx2_ASAP7_75t_L holding its output low needs about 20 s of CPU for 200 ps, because its extracted network of sub-ohm resistors and attofarad capacitors cannot meet the default abstol of 1 pA. With `.options abstol=1e-11` the same run takes 0.07 s. Every deck that uses kit cells should set it.

**Dynamic latches leak.** PMOS off current at ss_hot is 3.6 nA per fin, which discharges a 1 fF node by about 0.9 V in the 250 ps hold. The mux latches are static for this reason.

**Gate-only dummy transistors made the operating point fail.** Dummy clock loads made as MOS capacitors (drain, source and bulk on one rail) gave singular-matrix warnings and gmin stepping failures. They were replaced by idle inverters.

**The first clock dummies were too heavy.** Idle inverters of 10 fins loaded ck90 and ck270 with 1.61 fF against 1.12 fF on ck0, because of their Miller charge. At 6 fins the four phases lie within 1.04 to 1.27 fF.

**The first driver bench pattern was too long.** Runs of four symbols needed 16 s of CPU per post code at tt. Runs of two symbols give the same transition and steady samples with a one-symbol post tap.

**The post tap arrived late.** With 1-fin tri-state inverters in the post path, the post edge came 14 ps (tt) to 29 ps (ss_hot, wires 2x) after its slot boundary. The transition symbol grew and the steady symbol shrank, which cut the largest de-emphasis at ss_hot with doubled wires to 3.97 dB. At 3 fins the spacing from the main edge to the post edge is 125.9 ps at tt and 128.3 ps at ss_hot with doubled wires, and the largest de-emphasis is 4.66 dB or more at every corner.

**The mux timed its slots unequally.** With 1010 on its inputs and clean phases at its pins (ck0 to ck180 and ck90 to ck270 both 250.00 ps), the replica mux output's falling periods alternated between 240.44 and 259.56 ps and its rising periods between 245.47 and 254.53 ps at tt, into the forwarded driver, pad and 50 Ω. The cause was the NAND4 that merged the four slot gates. Slots 1 and 3 sat second and fourth in its four-high NMOS stack, so ending slot 3 had to discharge the three inner stack nodes that slot 1 found already low, and the same held for slots 0 and 2. Reversing the order of the stack reversed the alternation (263.35 and 236.65 ps falling, 258.30 and 241.70 ps rising), which the difference between the keeper nodes s0f and s1f and the latch outputs r2b and r3b cannot do. Every slot now drives the merge node through its own clocked inverter (opening clock next to the output, data device at the rail), and every input passes three equal static latches, the third of d0 and d1 opening with the second. In the clock bench's replica deck the mux output now alternates by 0.001 ps or less at all four corners and by 0.007 ps at ss_hot with doubled wires, against 5.8 to 17.4 ps and 20.5 ps before.

**The clocked inverters fight at each slot boundary.** The edge that opens a slot also closes the one before it, and the outgoing device turns off only near the far end of the clock edge. With 2-fin stacks this delays the output's fall more than its rise, so the replica's high time is 130.0 ps at tt, 154.3 ps at ss_hot, 138.5 ps at ss_cold, 128.1 ps at ff_cold and 174.9 ps at ss_hot with doubled wires, against 125 ps. A 3-fin PMOS stack turned it into a rise 42 ps slower than the fall, so the skew cannot be balanced over the corners by the fin ratio. All four slots share it, so it shows as duty error of the forwarded clock and as a skew between rising and falling data edges, not as alternation. The old mux erred the other way, with average high times of 112.3, 87.2, 98.3, 119.3 and 84.5 ps in the same runs, so the new one is better at every corner but ss_hot with doubled wires. A trial with the old static NAND3 slot gates and a NAND4 merge split into four 1-fin stacks, each slot in a different position in each, also alternated by only 0.005 ps at tt and at ss_hot, settled at once and has no contention. Its weak 4-high pull-down gave high times of 109.3 ps at tt and 90.8 ps at ss_hot, so its skew would have to be sized out, and it puts 34 gate fins on ck0 and ck180 against 32. This is open.

**The replica deck's operating point failed at ss_cold.** With two replica muxes and a data path of two more mux4 blocks and tx_driver_merged, the clock bench's replica deck stopped at ss_cold, with and without doubled wires, in the CI run of revision c458a38: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and rshunt or more gmin and source steps did not help. The deck now starts its transient from zero (`uic`). At tt and ss_hot every edge after 2.5 ns came out within 0.001 ps of the run from the operating point, and ss_cold ran to its end.

**The merge node sets the mux's duty error.** Loaded by one plane of the data driver, the replica mux's high time with 1010 on its inputs is 130.95 ps at tt, 145.63 ps at ss_hot, 136.96 ps at ss_cold, 127.57 ps at ff_cold and 157.04 ps at ss_hot with doubled wires, against 125 ps. These runs used the replica chains with two muxes on one tx_driver_merged at post code 0. The merge node b carries about 2.5 fF and its stack about 10.7 kΩ at tt, so b has a time constant near 26 ps. Its rise through the 3-high PMOS stacks grows from 35 ps after the slot boundary at tt to 49 ps at ss_hot and 54 ps with doubled wires, while its fall stays near 21 to 25 ps. The fight between slots is a small part of this. Delaying every opening edge by a local inverter, so that each slot turns off before the next opens, moved the tt figure by only 0.55 ps, and 3-fin PMOS stacks then gave 107 to 111 ps at tt, more than 20 ps a fin. With a two-inverter opening delay and stacks of up to 4 fins, b did not reach the rails within a slot at ss_hot, and the high time was 148.2 to 148.5 ps. Every such variant was also slower from the slot boundary to y at tt, so none was adopted.

**A skewed taper evens the high time over the corners.** The slow rise of b is a ramp that grows longer at the slow corners, so a first inverter with its trip point well below mid-supply catches it earlier by an amount that grows with the ramp, while the fast fall of b loses little. In the same deck at tt and ss_hot, a first inverter of 2 PMOS and 5 NMOS fins gave 113.3 and 114.6 ps against 131.0 and 145.6 ps with 3 and 3, and 3 and 4 fins gave 125.7 and 136.5 ps. Skewing the later stages toward the rise of y then lifts every corner, but also spreads them, because their own delay scales with the corner. The taper is now 2 and 6, 8 and 12, 36 and 28 fins (PMOS and NMOS), which gives 120.1 ps at tt, 124.6 ps at ss_hot, 124.5 ps at ss_cold, 119.2 ps at ff_cold and 128.0 ps at ss_hot with doubled wires. The mean delay from the slot boundary to y is unchanged at tt (76.2 ps against 75.4 ps), the output alternation stays at 0.0006 ps or less, and the clock pins see the same load. Other trials spanned 117.7 to 125.2 ps (2 and 5, 8 and 12, 32 and 32) and 116.5 to 118.5 ps with 1 and 3 fins first, which slowed the output by 12 ps at ss_hot with doubled wires. These are block runs of 4.3 ns, schematic.

**The mux output settles slowly at ss_hot.** Inner nodes of a slot stack whose data device is off float while their slot is shut. They reach their periodic level through leakage, so the output periods drift by up to 1 ps over the first 1.5 ns at ss_hot and by 2.6 ps with doubled wires, and settle within 0.05 ps by 2.5 ns. The bench takes its edges after 2.5 ns for this reason. The same floating nodes make each data edge depend on the earlier data, as the entry on data-dependent jitter below shows.

**Pin load with a third latch on d0 and d1.** Twelve latches put 24 pass-gate fins on ck0 and ck180. With 3-fin slot stacks the four muxes drew 5.46 fF on ck0, against the 4.5 to 4.9 fF the chains were sized for. The stacks were then set to 2 fins and the ck90 and ck270 dummies to 8 fins, which gave 4.74 fF on ck0 and ck180 and 4.72 fF on ck90 and ck270 (rises, tt), against 4.53 and 4.94 fF before.

**Data-dependent jitter of the mux output.** In the CI runs of revision 1af38bc the lane's smallest eye at the slicer input was 29.4 mV at ss_hot, while the model gave 52.7 mV over the same symbols. A scratch copy of the lane deck with the receive lane replaced by the far pad, the termination and 15.4 fF of slicer inputs (same clock tree, tx_lane_merged, channels, stimulus and codes, 22 ns) gave 29.9 mV, so the receive side is not the cause. The transmit clocks at the mux pins were clean (every period within 0.6 ps of 500 ps), but the mux outputs' edges moved with the data by 10.5 ps rms about their mean for each slot and direction, and an edge after four or more equal symbols came 15 to 20 ps later than the mean. The merge node b does not settle within a slot. It rises slowly through the 3-high PMOS stacks, so its level at the end of a slot depends on how long it has been high, and when a slot opens, the inner nodes of its stack share their charge with b (b dropped from 0.62 to 0.57 V at one handover). The model's pulse tables are driven by kit buffers, so they carry none of this. A first-order edge shift by run length, added to the model's pulse sums in a scratch script with shifts read from this deck, narrowed the model's eye from 53.6 to 43.6 mV against 27.9 mV of the transistors at the same sampling delay, so the run length explains part of the gap and the rest follows longer histories. Trials in the same deck, with the smallest eye and the rms edge jitter of the worst mux output:

| Slot stacks (PMOS/NMOS fins), first taper inverter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 2/2, 2/6 (before) | 52.4 mV, 5.5 ps | 29.9 mV, 10.5 ps | 41.5 mV, 7.5 ps | 55.4 mV, 3.9 ps |
| 4/4, 2/6 | | 36.5 mV, 8.0 ps | | |
| 6/6, 2/6 (adopted) | 54.2 mV, 4.2 ps | 38.2 mV, 7.3 ps | 46.8 mV, 5.4 ps | 56.3 mV, 3.0 ps |
| 8/8, 2/6 | | 38.8 mV, 7.0 ps | | |
| 4/4, 3/5 | | 33.3 mV, 8.0 ps, high time 135.9 ps | | |
| 6/6, 4/4 | | 29.8 mV, 7.5 ps, high time 146.8 ps | | |
| 6/6, 1/3 | | 38.5 mV, 14.6 ps | | |
| 6/4, 2/6 | | 22.1 mV, 31.2 ps, high time 102.1 ps | | |
| 8/6, 3/5 | | 37.9 mV, 7.1 ps, high time 115.4 ps | | |
| 10/6, 3/5 | | 32.4 mV, 7.8 ps, high time 100.1 ps | | |
| 8/4, 4/4 | | 29.6 mV, 24.8 ps | | |

The slot stacks are 6 fins now. Stronger PMOS stacks make b rise faster than it falls, which the skewed taper then doubles, and a balanced first inverter lets the slow rise through, so neither was adopted. 8-fin stacks gained only 0.6 mV for a third more clock load. With 6 fins about 7 ps rms remains at ss_hot, because the inner nodes still share charge with b. A merge that puts the data device and one select device in each slot, driven by locally decoded slot pulses, would remove the 3-high stack and is the likely next step. These are scratch runs of the schematic in /work/runs, not benches of the project.

**The 6-fin slot stacks load the clock chains more.** A conducting stack draws more gate charge than one whose data device is off, so the pin charge depends on the held data. With 1010 held on all four muxes and bench sources on the pins (tt, a scratch deck, schematic), ck0 drew 8.1 fF and ck90 5.9 fF, against 4.9 and 4.5 fF with 2-fin stacks in the same deck. The mean over the phases, which random data gives each phase, grew from 4.7 to 7.0 fF. With the balanced loads below, the clock bench's pin deck read 6.83 fF on ck0 at tt (single run with `signoff sim`, schematic). The ck90 and ck270 dummies were not sized again, and only the nominal quadrature error below checks their balance. The chains are sized for 7.5 fF now (the mux pins and the logic clock buffer), which makes their second stage 16 fins instead of 13, and the clock bench's mux loads hold 1010 on two muxes and 0101 on the other two, so every phase sees that mean. With the 13-fin chains and all four loads at 1010, the clock bench gave a nominal quadrature error of 1.71 ps at tt and 1.76 ps at ss_hot and a pin edge of 26.3 ps at ss_hot, against 0.94 ps and 20.0 ps with 2-fin stacks. With the 16-fin chains and the balanced loads it gave 0.39 ps at tt and 0.47 ps at ss_hot, a duty error of 0.15 and 0.10 ps, and a pin edge of 16.6 and 22.7 ps (single clock bench runs with `signoff sim`, schematic). The replica mux's high time with 1010 is 119.3 ps at tt and 119.0 ps at ss_hot there.

**The pull bank at first counted double.** The first pull bank was sized as 1.5 unit-equivalents of resistors, but each of its legs pulls only one way, so at code 8 half of them conduct at any symbol. The driver held 47.25 effective units while the count read 48, and level 3 fell by about 1 %. The pull step is now defined by the conductance that conducts (step_p = 3*units/32, 1.5 units at code 8), so the resistors halved and the fins doubled.

**Every operating point of the level deck needed gmin stepping.** With the trim legs a DC point of tx_driver took about 1.1 s, against 0.54 s before, and a sweep of 124 points took 157 CPU seconds. Neither rshunt, gmin, abstol, reltol nor itl1 helped, and a DC sweep with small steps still iterated about 80 times a point. Nodesets on the logic nodes of the slices and trim legs (select, predriver input and output, data complements, code complements, weight gates) cut the first point to 0.19 s, but about half the points still fall back to gmin stepping. The sweep now runs on tx_driver_merged, which is the same circuit at DC (0.001 mV from tx_driver at code 8), and takes about 40 s.

**The merged driver changes the bench cost, not the figures.** De-emphasis on tx_driver took 6.8 s a post code with the trim legs, so the 13 codes alone would take 88 s. The sweep now runs on tx_driver_merged (about 2.5 s a code), and every run compares it with tx_driver at post code 4. They agree within 0.0002 dB and 0.001 mV at every corner run.

**The trim legs switch slightly ahead of the slices.** The trim legs see the data through one inverter, the slices through a pass gate and a predriver. With the tap off, the transition swing now comes out 0.05 to 0.06 dB under the steady swing (deemphasis_min_db -0.046 at tt, -0.058 at ss_hot), against 0.000 before. The row deemphasis_zero (at most 0.1 dB) is met and the figure is taken as printed.

**The native bow needs the pull-up side.** Untrimmed, level 1 is the lowest step at every corner, because the pull-up devices carry more current at level 1 than at level 3 and their triode resistance rises with it. The bow is 1.4 % of a step at ss_hot and under 0.1 % at ff_cold. Each pull code moves it by about 0.27 % of a step, so ss_hot wants about +5 codes and ff_cold about 0. The weight error is under 0.2 % of a step at every corner.

**The model's level loop is sensitive to microvolts in the table.** At tt the same levels written with six and with seven significant digits (differences of 1 µV) led the loop to weight 7, pull 10 (model ratio 0.9984, transistors 0.9983) and to weight 6, pull 15 (model ratio 0.9858, transistors 0.9882). Both meet the 0.97 guard band, but the second is the worse code by the model's own reckoning. The loop's reading through DAC steps and slicer offsets decides between codes whose ratios differ by less than its resolution, so this is expected behaviour, but it means the trimmed ratio in the driver bench can move by about 0.01 between runs that differ only in rounding.

**A tighter reltol does not converge at ss_cold.** With the default reltol of 1e-3 each static level is solved to within about 0.1 mV (level 2 at ss_hot reads 213.19 mV against 213.09 mV at reltol 1e-5), which moves the ratio by up to 0.0002. A reltol of 1e-5 cost nothing at tt and ss_hot, but at ss_cold the operating point of level 3 failed gmin and source stepping and fell into a transient operating point that ran for more than 8 CPU minutes. A reltol of 1e-4 failed the same way. The level deck keeps the default, so the printed ratios carry about ±0.0002 of solver error.

**A bench that exits non-zero voids every row.** The first version of the bench stopped with status 1 when the model or its tables were missing, and the sign-off command then reported all seven driver rows as not measured, the met de-emphasis rows included. The bench now prints every figure it has, states on stderr why the level loop did not run, and exits 0 without an rlm line, so only level_mismatch and level_mismatch_wire2x fail as not measured. A model that is present but fails still stops the bench with status 1.

**The merge node kept charge from earlier symbols (review R23).** Slot inner nodes of the 3-high clocked stacks floated for up to four symbols, so each edge moved with the data by 7.3 ps rms at ss_hot and 4.2 ps at tt, and the replica's high time with 1010 was 119 ps. mux4 now decodes a 25 % pulse per slot from its two phases (NAND2 and inverter) and drives the merge node through a 14-fin pass gate from a 24-fin static inverter, so no node between the merge node and a rail floats. It holds 80 transistors, and one replica of count 2 drives both planes of the forwarded-clock driver. In the clock bench's mux part (schematic runs of the helper's decks, one per corner) the worst slot's edge jitter is 0.11, 0.32, 0.09 and 0.04 ps rms at tt, ss_hot, ss_cold and ff_cold (0.54 and 0.24 ps at the slow corners with doubled wires), and the replica's high time is 124.4 to 125.0 ps.

**One 44-fin output inverter was too weak for the driver pin.** The output stayed 10 % short of the rail one slot after an edge, and each edge moved 2.6 ps with the symbol two before it (1.3 ps rms at tt with ideal clocks). 60/60 output fins and 18-fin slots gave 0.05 ps at tt. 80 transistors leave no room for a taper.

**The path decks' operating point diverged with the dynamic latches.** `path_nominal` failed through gmin and source stepping with every node at NaN, and node sets, KLU, a larger gmin and rshunt of 1e12 did not help. The mux loads deck now sets `.options rshunt=1e9`, under which a stored level moves by less than 1 mV in its 250 ps hold.

**New data reached slots 1 and 3 while they were closing.** The pulse decode closes a slot about two gate delays after its phase edge. With d1 taken in slot 2 and d3 in slot 0, the replica's falls alternated by 0.52 ps at tt and 0.88 ps at ss_hot. Retiming both on ck180 and ck0, with a 24-fin slot inverter behind a 14-fin pass gate, gave 0.19 to 0.33 ps. The remaining alternation came from the stored gates (see the next entry).

**Stored slot gates were dragged further than driven ones.** When a slot's pass gate opens, its inverter output dips by about 0.13 V and the inverter's gate-drain capacitance drags the gate along. s0b and s1b are pulled back by their latch inverters, while r2 and r3 float while ck0 is low. In the clock bench's replica deck at ss_hot r3 moved from -19 to -55 mV as slot 3 opened, against -12 to -30 mV on s1b, so the output fell 33.60 ps after slot 3 opened and 33.93 ps after slot 1, an alternation of 0.33 ps (0.19 ps at tt). Capacitors of 0.7 and 3.2 fF × count on r2 and r3 cut it to 0.007 ps, but the 1-fin pass gate then left r3 short of a new level, and the data mux's edge jitter rose from 0.32 to 1.02 ps rms at ss_hot. The pass gates into r2 and r3 now have 2 fins, and r3 carries Cst_r3 of 3.6 fF × count, which suits the replica's ties (r2 high, r3 low) and must be set again if they change. The alternation is 0.014, 0.006, 0.024 and 0.037 ps at tt, ss_hot, ss_cold and ff_cold, with edge jitter 0.13, 0.54, 0.32 and 0.04 ps rms and replica spacing 0.17 to 0.21 ps (block runs of the replica and mux decks, schematic, doubled wires not run). The wider pass gates load ck0 and ck180 with 5.75 fF at tt against 5.51 fF on ck90, and the dummies on ck90 and ck270 were left at 8 fins. In the 12.1 ns ss_hot lane deck of the entry on the divider's clocks, the true alternation fell from 0.71 to 0.12 ps and the alternation figure from 1.82 to 1.41 ps, with 0 errors in 69 symbols and a smallest eye of 56.18 mV and 0.704 UI.

## Package channel

**Far-end crosstalk stayed near 0.85 % at the first coupling values.** With kL = 0.040 the crosstalk could not be brought under about 0.85 % for any kC, and it grew again on either side of kC = 0.036. The skin-effect and dielectric networks are not coupled, so the even and odd modes lose and disperse differently, and a residual doublet stays even when kC equals kL. Both couplings were lowered to kL = 0.025 and kC = 0.0225 (wider spacing), which gives 0.53 % for a step and 0.71 % for random PAM4.

**The transient at a 0.25 ps step took about 2 minutes.** Three instances over 8.2 ns at 0.25 ps were slow for a unit test. The check now runs at a 1 ps step, the lane bench step, and the pulse still matches the inverse FFT within 0.15 % of the peak.

## Receive clock path

**Operating point of the AC-coupled path.** The first receive delay runs failed with "timestep too small" and NaN node voltages. The receiver, the RC-CR branches and every inverter after them sit at their trip points at DC, so the chain of eight or more gain stages is singular to the solver. The decks now hold the first limiter of each RC-CR output low during the operating point with `.ic`.

**Floating switched loads.** The first phase trim left each load's gate floating while its switch was off, and the operating point failed with singular-matrix warnings on the load devices. Each unit now has a 1-fin NMOS that grounds it while its bit is off, and its load is a dummy inverter gate instead of a MOS capacitor with source, drain and bulk tied.

**Uneven trim steps from wire loads.** With binary-weighted devices (one net per bit), the 0.15 fF wire load on each bit's net made bit 0 worth 1.26 units, so the step from code 15 to 16 was 0 ps at tt. Each unit now has its own nets, so each unit carries the same wire load.

**Rise and fall weight of a unit.** With equal PMOS and NMOS fins, a unit on a stage with a rising output weighed about 30 % more than one on a falling stage at ss_hot, so odd and even steps alternated between 3.8 ps and 2.1 ps. The stage PMOS is now 10 fins against 8, and bits 1 to 4 split their units equally between rising and falling stages.

**Sampling phase.** With four trim stages and `i` into the trim, the code-15 delay at tt was 343 ps, which is 93 ps modulo 125 ps against the 62.5 ps aimed for. The trim now has six stages and takes `q`, which gives 408 ps at code 15 (33 ps modulo 125 ps). The aim of 62.5 ps is met at code 24 at tt.

**Corner spread of the trim.** The trim's delay scales with the drive strength of its stages, and its range grows 1.66 times from ff_cold (76.2 ps) to ss_hot (126.2 ps). With 31 steps, a range of at least 70 ps at ff_cold and steps of at most 4 ps at ss_hot allow a spread of no more than 1.77 divided by the ratio of the largest to the average step (1.10 at ss_hot). The largest step is 4.48 ps at ss_hot, so the limit is missed. A smaller unit cannot fix it, because ff_cold has only 6 ps of range to spare. Smaller transmission gates, which shield more of the unit at the slow corners, did not narrow the spread (1.57 against 1.58 in a four-stage version). The likely fix is a trim whose step is a fraction of the quadrature spacing, which does not scale with device speed, for example a phase interpolator between `i` and `q`.

**Sampling phase over corners.** The path's delay at code 0 moves from 311 ps at ff_cold to 455 ps at ss_hot, much more than the ±20 ps that the Gorva architecture (Signalling) allows for, because the trim base, the spine driver, the limiters and the slicer clock buffer add up to many gate delays. The target is reached at codes 1, 24, 27 and 0 at ff_cold, tt, ss_hot and ss_cold, so ff_cold and ss_cold have almost no room for lane skew. A fixed change of the path delay only trades margin between corners. Estimated from the windows measured with the 3 fF slicer pins, about 13 ps less delay at tt would leave ff_cold, tt and ss_cold about 13 ps from the ends of their ranges, but ss_hot only about 3 ps. The delay trim was replaced by the phase interpolator described below, whose step is a fraction of the quadrature spacing and whose range is a whole clock period.

**Edge chain past one period.** At ss_hot the trim and spine delay exceeds 250 ps from code 25 upward, and the deck's edge chain found the spine edge one clock period early, so the reported range was negative. The deck now unwraps each code's delay against the previous code.

**The arm drivers drooped under the mixing resistors.** The first interpolator mixed the two selected phases through sixteen 40 kΩ unit resistors (2.5 kΩ in parallel) from 8-fin arm buffers. The arm that carried all sixteen units reached only 0.60 V of a 0.70 V swing, and its droop changed with the number of units it carried, which bends the weighting. The units are now 160 kΩ (10 kΩ in parallel) and the arm buffers 32 fins, so the droop is about 1 %.

**Arm delay followed the number of units on the arm.** Each unit's switch and wire load sits on whichever arm drives it, so the arm carrying more units was slower (about 2.7 ps between 4 and 12 units with 24-fin buffers). Because the earlier phase carries 16 − k units and the later one k, this bows the step profile. Every weighting switch now has a dummy of the same size on the opposite arm, so both arms always carry sixteen units of load.

**Code lines kicked by the switches.** 1-fin code complement inverters drove the gates of up to eight units. The switch channels coupled the arm edges onto them, and `codeb3` swung from 0.56 V to 0.86 V. The complements are 4 fins now.

**A single-ended limiter cut the mixed wave off its mean.** The mixed wave swings about ±40 mV around a level set by the duty of the arms (0.344 V at tt), and an inverter trips within a few tens of millivolts of that, so the first version gave a 60 ps high time on the slicer clock. AC coupling the limiter fixed the duty but turned every change of the arms' duty with the code into a slow shift of the limiter bias. The mixer is now differential: the complement arms drive a second, identical weighting network, both mixed waves are AC coupled onto a bias at the comparator's trip, and the comparator is a matched pseudo-differential pair.

**The comparator's operating point did not converge** (timestep too small in the transient op) once its cross-coupled keepers were weakened, because both halves sit at their trip. The decks hold `xphase.k1p` low and `xphase.k1n` high with `.ic` during the operating point, beside the RC-CR limiters, and start `mixp`, `mixn`, `slowp` and `slown` at vdd/2. A keeper as strong as half the first stage latched the pair for good, so there is no keeper on the first stage.

**The comparator delay followed the code.** The mixed wave's amplitude falls towards the middle of a quadrant, and a slow first stage (4 fins into 8 fins and keepers) took 2 to 3 ps longer to resolve the smaller wave. The last steps of each quadrant shrank to about 1 ps. Both stages are 16 fins now, which brings the last step to about 2.6 ps. This is open.

**A 5 ps time step limit gave ±1 ps of step noise.** The edge timing from the pad to `i` moved by 0.6 ps between a 5 ps and a 1 ps step limit, and neither `reltol=1e-4`, `trtol=1` nor Gear integration cured it. The sweep runs with a 2 ps limit, which agrees with 1 ps within 0.15 ps.

**Code steps settle slowly in one transient.** Changing the code inside one transient leaves a transient in the mixing nodes (time constant about 300 ps) and in the comparator's AC coupling. With two periods a code the steps came out up to 3 ps wrong near the quadrant starts. Each code is now held for three periods and each quadrant's first code for six, and only the last period is measured.

**Entering a quadrant kicks the mixing nodes.** At the step from code 31 to 32 the slicer clock's high time read 137 ps one period after the change and took about 3 ns to come back to 122 ps, and the code-32 delay was 12 ps early in the sweep. The weighting switches move to arm A a few tens of picoseconds before the quadrant decode has moved arm A to its new phase, so for that time fifteen units see the old phase. This only costs settling time after a code change in the lane. The sweep holds each quadrant's first code 3.75 ns longer.

**Step profile within a quadrant (open).** With the 16-fin comparator the steps at tt run from about 3.8 ps at the start of a quadrant to about 4.2 ps in the middle and 2.1 to 2.8 ps on the last step, and the RC-CR outputs are 60.6 ps apart instead of 62.5 ps, so the quadrants are 60.6 to 64.4 ps long. No choice of mixing time constant moved the last step above 2.6 ps in the static runs. A faster comparator or a current-summing integrator in place of the RC mixing node are the likely fixes, and the RC-CR quadrature error must come under about 0.5 ps before steps of at most 4 ps are possible.

**Spine edge over 40 ps at ss_hot (open).** The 240-fin spine driver gives a far-end 10-90 % edge of 27.1 ps at tt and 42.2 ps at ss_hot (43.9 ps with doubled wires). A driver of about 300 fins behind a 75-fin pre-driver should bring ss_hot under 40 ps. It has not been simulated.

**Reversal at the wrap from code 63 to code 0 at ss_hot (open).** The swept delays span 250.34 ps over codes 0 to 63 at ss_hot, so the step back to code 0 is −0.34 ps. The sweep measures code 63 about 58 ns after code 0, so a slow drift of the path ahead of the interpolator adds directly to this step. The sweep should measure code 0 again at its end and take the wrap step from that.

**A slicer clock edge on the pad edge.** At tt with doubled wires the rise of `sclk` for code 58 fell on the pad's rise, and the interpolated crossing came out 0.01 ps before it. The sweep tool now accepts a delay down to −1 % of a period and unwraps it.

**The slicer clock was short because its rises were slower than its falls (review R27).** With equal PMOS and NMOS fins the buffer's block testbench gave a duty error of -7.2 ps at tt and -13.5 ps at ss_hot. The new buffer (4/5-fin input stage, a trim stage, 10/8-fin drivers for the 0.71 fF slicer clock pins, clk through a pass gate) gives -0.21, +1.26, +0.87 and -1.04 ps at tt, ss_hot, ss_cold and ff_cold at trim code 8 (schematic, block testbench).

**The duty trim acts through the shape of an edge.** The trim legs mainly reshape the edges of the trim stage's output: in one trial sizing its high time at mid-supply moved 5.4 ps over the codes while clk moved 18 ps. A 4/3-fin fixed pair gave a 48 ps range in steps of 2.2 to 6.7 ps, a 12/10-fin pair 0.65 ps steps, and doubled PMOS legs top steps of 3 to 8 ps. The 7/7-fin pair gives steps of 0.92 to 1.46 ps at tt. Steps scale with the corner (0.73 to 2.19 ps), so ff_cold reaches only -7.1 and +6.4 ps from code 8.

**Divider start state did not converge at ss_cold.** With `.ic` on one node of the divider alone the operating point failed at ss_cold. The testbench now sets its complement as well.

**The first-cut interpolator set the sampling clock's duty and spread.** At tt its spine was 128.0 ps low at code 8 and clk was high 128.9 ps. Over 24 seeds the untrimmed high time spanned 96 to 149 ps, while with mismatch on the buffer alone it spanned 126.7 to 130.2 ps and every seed trimmed to within 0.6 ps.

**The keeper comparator followed one trip point (review R24).** The first DC-coupled cut of the 128-code interpolator kept the old inverter pair with weak keepers. At ss_hot the spine driver's input was high for 102 ps while the comparator's inputs crossed 112 ps apart, because the keepers left the decision to one inverter's own trip point. Diode and cross-coupled loads now hold the comparator's common mode at its trip point.

**Quadrant changes broke the sweep at ss_hot.** Through the quadrant split's pass gates the arms are high for only about 111 ps at ss_hot, and code changes 95 ps after arm A fell landed on a falling arm, so codes 31, 63 and 95 lost an edge (high times of 330 to 440 ps). Weight bits now change in the window where both arms are low, and quadrant bits 265 ps later.

**One-period holds bent single steps.** With one period a code, a code's crossing still moved with the code before it by up to 0.8 ps at ss_hot. Codes are now held two periods, which raised the sweep from about 100 to 145 CPU seconds a corner to 185 to 223. One ss_hot run stopped with "timestep too small" at a code change with 10 ps code edges, so the sweep's code edges are 20 ps.

**The RC-CR spacing follows omega RC (open).** The RC and CR outputs are 61.0 to 62.2 ps apart at every corner, but their amplitude ratio is omega RC, 0.77 to 1.27 with the kit's R and C spread, and the limiters' delay follows the amplitude, so i to q is 58 ps at ff_cold and 68 ps at ss_hot. Returning the CR branch to 1 pF behind 8-fin diodes moved the spacing by 0.7 to 1.5 ps, and 8-fin first limiters gained about 1 ps at ss_hot only.

**The sampling clock's high time depends on the quadrant (open).** clk is high for 102 to 126 ps over the codes at ss_hot and 116 to 124 ps at tt with the 128-code interpolator, because i's duty error moves about twice over into the high time, and the quadrant split adds its own. The duty trim must be set again after every code change.

**Start-up without initial conditions.** With the mixing nodes shorted by rst for the first 1 ns and no `.ic` on the receive path, the slicer clock stays within 1 ps of its final phase from 1.24 ns at tt, 1.43 ns at ff_cold, 1.57 ns at ss_cold and 1.58 ns at ss_hot, and from 1.59 and 1.60 ns at the slow corners with doubled wires (schematic, the receive clock path alone from the pad to the slicer clock buffer, forwarded clock from t = 0). The first-cut interpolator had stalled from 2.6 to 4.9 ns at ss_hot with doubled wires. The clock still toggles during reset, because about a tenth of the swing is left between the shorted nodes.

**The retimer needs no keepers.** Each latch is closed for only 250 ps, and the output inverter drives q for the whole 500 ps. Without the keepers and the inverter pin stand-ins a retimer holds 20 transistors against 40, every sample stays correct at all four corners, and clock to q falls by 4.5 to 6 ps (23.7 ps at tt, 31.3 ps at ss_hot).

**The retimer testbench never failed.** In a `.control` block `let wrong = (a0 < vh)` is read as a redirect and leaves `wrong` unset, so the bench printed `failures = 0` and exited 0 whatever the outputs did. `if` parses `<` correctly. The testbench now compares with `lt` and `gt`, and with q0 and q1 swapped it reports 11 wrong bits and exits 1.

**The RC-CR's limiters and the quadrant split set the sampling clock's duty.** The mixed clock's high time is that of the mixed true and complement phases, so of `i` or `q`, plus the quadrant split's own error, and the polarity bit flips its sign: with the first 128-code interpolator the clock swung by ±9 ps with the quadrant at ss_hot (`i` high 120.4 ps). Removing the split's cross-coupled aligners cut that swing to 5.6 ps. Reweighting the complement inverter depended strongly on the corner (6P/4N gave 19.4 ps at ss_hot, 3P/4N -4.4 ps), so the high times of `i` and `q` are set at their source instead: the RC-CR output PMOS at 8, 9, 10 and 11 fins gave `i` high 120.3, 121.7, 122.8 and 123.7 ps at ss_hot, and 10 fins on `i` and 9 on `q` were kept. The spine driver's first PMOS at 22 fins moves the high time by about -1 ps at every corner. The receive sweep's duty error is now +1.89, -3.40, +2.51 and +2.11 ps at tt, ss_hot, ss_cold and ff_cold, against -8.61, -22.57, -15.75 and -3.44 ps (schematic, receive sweep of the clock bench's decks).

**The RC-CR spacing still follows the branch amplitude (open).** A gain stage ahead of each limiter (gain about 6) moved the mean spacing at ss_hot from 66.2 ps to 65.1, 64.6, 64.4 and 64.2 ps with 4/2, 6/2, 8/2 and 12/2 fins, and at ff_cold from 58.8 to about 59.8 ps. A 200 fF DC block with 40 kohm to `vm` on the RC branch changed `q`'s high time by only 0.8 ps and was dropped. An RC resistor of 4.1 kohm against 4 kohm on the CR side overshot at ss_hot (fall spacing 66.3 ps), so 4.05 kohm was kept. `q` after `i` is now 61.55/62.15 ps at tt, 63.38/65.33 at ss_hot, 63.81/65.40 at ss_cold and 59.98/59.93 at ff_cold, so `rx_iq_spacing` is met at tt only. Equal amplitudes by construction (a second polyphase stage fed with an inverted branch) were not tried.

**i leads the pad at ff_cold.** With the gain stages `i` crosses 2.5 ps before the pad's mean at ff_cold, so the sweep's code-0 trace, which looked for the first `i` rise after the pad rise, found the next period and read the code-0 delay 250 ps long (419.6 against 169.6 ps). The trace now looks from 50 ps before the pad rise, and the sweep tool accepts `i` up to a fifth of a period ahead of the pad.

**One period a code still bends the receive sweep.** With the interpolator's reset in place, a sweep holding each code one period (150 CPU s at tt) read every code but the first of a quadrant 0.28 to 0.61 ps late, which moved rx_phase_range_ps from 246.81 to 247.21 ps, rx_phase_step_min_ps from 1.28 to 1.17 ps and the duty error from 1.89 to 2.16 ps. The late codes of a quadrant decide their edge after arm A has fallen, so their weights can change only while both arms are low, 45 ps before the next rise, and the mixing nodes still carry the old code's share of arm B. The reset shorts mixp to mixn and would move the next crossing far more. The sweep keeps two periods a code.

**The true alternation starts at the replica mux and grows in the slicer clock buffer.** The lane bench's true alternation is the mean even period of the slicer clock less the mean odd one. Scratch copies of the ss_hot lane deck (schematic, 3 ps largest step, 12.1 ns, phase code 11, duty code 8) timed every stage of the forwarded clock from 4 ns on, once with the clock channel's two neighbours held at 0 V so that their crosstalk does not hide the alternation. The forwarded clock already alternates where it leaves the replica mux. The channel passes this on, the receive path spreads the alternation of the falling edges over both edges, and the slicer clock buffer adds about 0.3 ps on `clk` and takes about as much off `clkb`. Period alternation with the neighbours at 0 V:

| Node | Rising edges | Falling edges |
|---|---|---|
| replica mux output | 0.11 ps | 0.63 ps |
| far pad | 0.13 ps | 0.71 ps |
| receiver output | 0.76 ps | 0.17 ps |
| `i` | 0.07 ps | 0.75 ps |
| `q` | 0.42 ps | 0.82 ps |
| spine, far end | 0.78 ps | 0.56 ps |
| buffer node `a` | 0.85 ps | 0.60 ps |
| `clk` | 0.87 ps | 1.13 ps |
| `clkb` | 0.36 ps | 0.33 ps |

With a clean 4 GHz sine at the far pin (a scratch deck of the pad, termination, receiver, RC-CR, the interpolator at code 11, the spine with its tap loads and the buffer at ss_hot), every node up to `a` alternates by 0.001 ps or less, while `clk` alternates by 0.26 ps (rise) and 0.36 ps (fall) and `clkb` by 0.43 and 0.25 ps. The divider and the `rck1` latch are the only part of the path that runs at 2 GHz, and their pass gates load `clk` and `clkb` by an amount that follows the divider state. The divider may start in either state, so its share adds to the transmitter's alternation on `clk` after one power-up and subtracts from it after another. In these runs it added. The replica mux takes alternate edges of the 4 GHz clock from different slots. Its pins' phases were within 0.25 ps of quadrature, with high times of 250.08, 250.40, 249.94 and 250.39 ps (`ck0`, `ck90`, `ck180`, `ck270`), and its falling edges still alternated by 0.63 ps, against 0.33 ps in the clock bench's replica deck at ss_hot. The cause is the stored slot gates of mux4 (transmit data path). The CI run of revision c3c4ba7 at ss_hot (33 ns, with the neighbours) shows the same pattern, with 0.29 and 0.86 ps at the far pad, 0.70 and 0.96 ps at the spine, and 1.02 and 1.36 ps on `clk`. The neighbours' crosstalk adds period jitter there but no alternation. The alternating part of the edge times stood more than three times above the spectrum of the edge times next to it.

**Crosstalk reaches the slicer clock mainly through `q`.** The crosstalk voltage at the far pad (the ss_hot run with the neighbours less the run without them) is 1.19 mV rms. Of its power, 34 % lies at 1 to 2 GHz, 21 % at 2 to 3 GHz, 15 % at 3 to 5 GHz and 27 % above 5 GHz. The RC branch passes 1 to 3 GHz at nearly full gain while it attenuates the 4 GHz clock, and the CR branch rejects that band. With the alternation taken out, the edges moved by 0.26 to 0.27 ps rms at the far pad, 0.34 to 0.36 ps at the receiver output, 0.18 ps on `i`, 0.53 to 0.58 ps on `q`, 0.38 to 0.41 ps at the spine and 0.37 to 0.43 ps on `clk` (ss_hot, code 11). At tt (code 115) they moved by 0.18 to 0.20, 0.21 to 0.22, 0.21 to 0.23, 0.45 to 0.46, 0.26 to 0.31 and 0.28 to 0.36 ps.

**The divider has clocks of its own.** The divider and the `rck1` latch are now clocked by two inverters of 4 PMOS and 3 NMOS fins, driven from nodes `b` and `c`, so `clk` and `clkb` carry no load that follows the divider state. In the block testbench the period alternation of `clk` fell from 0.39 to 0.04 ps at tt and from 0.36 to 0.04 ps at ss_hot, and that of `clkb` from 0.38 to 0.03 ps and from 0.43 to 0.03 ps. The duty error at code 8 moved from -0.21 to +0.07 ps at tt and from +1.26 to +1.78 ps at ss_hot, and the `clkb` offset from -0.17 and 0.02 ps to 0.48 and 0.46 ps at tt and from 1.32 and 1.53 ps to 2.19 and 2.18 ps at ss_hot. `rck0` now rises 35.1 ps after a fall of `clk` at tt (38.1 ps before) and 47.6 ps after it at ss_hot (52.1 ps), and `rck1` follows it by 110.2 and 102.0 ps. The trim stays monotonic, with steps of 0.99 to 1.58 ps at tt and 1.36 to 2.35 ps at ss_hot and a reach of -9.6 and +9.1 ps at tt. The clock bench's sampling part gave 126.99 ps at tt and 126.31 ps at ss_hot, with worst seeds of 124.32 and 125.93 ps. The short lane runs with the neighbours (12.1 ns from 3 ns, 3 ps step) read:

| Corner | Alternation | True alternation | Errors | Smallest eye |
|---|---|---|---|---|
| tt, before | 1.30 ps | 0.62 ps | 0 in 69 | 61.60 mV, 0.744 UI |
| tt, own divider clocks | 1.01 ps | 0.17 ps | 0 in 69 | 61.63 mV, 0.744 UI |
| ss_hot, before | 1.96 ps | 1.07 ps | 0 in 69 | 56.07 mV, 0.704 UI |
| ss_hot, own divider clocks | 1.82 ps | 0.71 ps | 0 in 69 | 56.09 mV, 0.704 UI |
| ss_cold, doubled wires, before | 1.64 ps | 1.00 ps | | |
| ss_cold, doubled wires, own divider clocks | 1.40 ps | 0.52 ps | 0 in 69 | 56.60 mV, 0.736 UI |

The ss_cold row before the change is the earlier short run of the open items, from before the spine's tap loads became capacitors. The block has 4 transistors more. What remains at ss_hot is mostly the forwarded clock's own alternation, which has to be removed at the transmitter.

**A higher coupling corner in the receiver helped at ss_hot only.** With the coupling capacitor of `clock_receiver` at 15 fF instead of 100 fF, the corner moves near 3 GHz and the receive path sees less of the 1 to 3 GHz crosstalk. In the clean-sine deck with the ss_hot crosstalk replayed at the far pin, the edges of `clk` moved by 0.27 ps rms with 100 fF, 0.21 to 0.23 ps with 25 fF and 0.18 to 0.19 ps with 15 fF. The quadrature testbench gave a receiver gain of 1.18 at tt and 1.07 at ss_hot (1.38 and 1.16 before), `i` 16 to 21 ps earlier, and `q` after `i` unchanged within 0.5 ps. With the divider change as well, the clock bench's receive sweep gave a largest step of 3.21 ps at tt and 3.41 ps at ss_hot, with no reversal, and the sampling part 126.80 and 126.30 ps. In the short ss_hot lane run the alternation fell from 1.82 to 1.30 ps and the true alternation read 0.78 ps against 0.71 ps, and the edges moved by 0.22 to 0.25 ps rms on `clk` against 0.39 to 0.43 ps. At tt, however, the alternation rose from 1.01 to 1.60 ps (true alternation 0.23 ps), because `i` now moved by 0.48 to 0.62 ps rms against 0.21 to 0.23 ps. The crosstalk is locked to the neighbours' symbol boundaries, so moving every crossing of the receive path by 20 ps also moves it against the crosstalk, and a single lane run per corner cannot separate this from the filtering. The change was not adopted. A band-pass with 25 fF of coupling and 100 fF on the receiver output was also tried. In the quadrature testbench at tt it cut the receiver gain to 0.64 and put `q` 64.3 ps after `i` on the falling edge, so it went no further. Both lane runs kept the phase codes trained for the old receiver (11 at ss_hot, 115 at tt).

## Threshold DAC and slicers

**A capacitive offset trim was not monotonic.** Binary-weighted capacitors switched onto the drain nodes need a least significant capacitor of about 0.08 fF, but every switched node carries its own 0.15 fF wire load, so the effective weights followed the number of set bits rather than the code. The trim now steers current instead, and its branch nodes are driven hard from the tail.

**Trim devices on the pair's ref gate gave a 31 mV offset.** Their gate capacitance made the kickback on the ref side five times that on the input side. The trim devices now have their own gate node `gtrim` with 100 fF, fed from `ref` through a 1-fin gate. A `gtrim` without the capacitor followed the tail and cut the trim current off.

**Stacked trim branches behind a steering node gave a 14 mV step at the 31 to 32 carry.** The small branches charged their internal nodes and wire loads more slowly than the 32-fin branch. The switch now sits at the tail end of each branch, and only the half-fin unit is stacked.

**The slicer bench operating point fails at ss_cold** (timestep too small, trouble with node `clk`, after gmin and source stepping). The slicer decks start from `.ic` on `ref`, `gref`, `gtrim`, `q` and `qb` with `uic`, and they measure from the third clock cycle on.

**The kit flip-flop as a bench load stalled the transient.** With `DFFHQNx1_ASAP7_75t_L` (devices renamed to N, widths dropped) on `q`, a 200 ps run took 300 s with 26 Newton iterations per time point. Without it the same run took 0.2 s. The lane bench will meet this when it loads the slicers with `rx_retimer`.

**The switch spread moved the major carry.** The on-resistance of one switch fin at the rail is 5.3, 7.4, 6.4 and 4.3 kΩ for NMOS and 7.3, 11.2, 9.0 and 5.4 kΩ for PMOS (tt, ss_hot, ss_cold, ff_cold). The ratio of PMOS to NMOS runs from 1.27 to 1.50, and neither follows the resistor spread. At the major carry the MSB arm changes from the NMOS to the PMOS switch while the eight lower arms change the other way, so the carry step moves by about 160 LSB times the relative error of the MSB arm. A nodal model of the ladder with R = 5 kΩ and 100 Ω switches gave a carry step of 0.49 mV at ss_hot. The switches are now 20 Ω at tt, a third of a percent of the arm, and each arm resistor is 22 Ω short of 2R. That value lies a little above the tt switch and centres the carry error between ss_hot (0.86 mV) and ff_cold (1.17 mV).

**A DC sweep over the code needed gmin stepping at every point.** With `.dc` over one code source and the bits made by B sources in the testbench, every one of the 512 points fell back to dynamic gmin stepping (153 CPU s at tt), and `itl2=300` made it slower. Sweeping in sixteenths of a code with ramped bits did not help either. A chain of two kit inverters needs gmin stepping on a 0.7 V input step as well, so the cause is the kit's devices and not the ladder. The bench sets the bits with `alterparam`, resets and solves one operating point a code, with a nodeset on every switch gate and arm node. That takes 11 to 16 CPU s a corner with no gmin stepping.

**A 100 fF output moved by several mV under one slicer.** A slicer draws charge from its ref at the rise of its clock and gives it back at the fall. The output cannot recover within a 125 ps half period, so it carries a square wave. With R = 5 kΩ and 100 fF at tt, one slicer clocked at 4 GHz saw its threshold 4.4 mV low at each of its decisions, with the output 3.2 mV high during evaluation. Halving R changed this by less than 10 %, and doubling C halved it, so the shift is set by C and not by the source resistance. In the lane the two slicers on an output run on clk and clkb, and their square waves nearly cancel. The output was then 1.17 mV low at every decision with 100 fF and 0.64 mV low with 200 fF. The output is now 200 fF, and R was lowered from 5 kΩ to 3 kΩ to hold the time constant near 0.44 ns. The shift is the same for the even and odd decisions, and at 100 fF it was within 0.1 mV for alternating and constant data. It therefore acts as a fixed offset of the threshold, which the level sweep reads along with the levels.

**Switch gates start at zero in the lane.** The lane deck starts each output at its threshold with `.ic`, but under `uic` every switch gate and arm starts at 0 V, so for about 60 ps some arms sit at the wrong rail. The outputs move by up to 2.8 mV (3.3 mV at ss_hot) and are back within 0.1 mV of their thresholds after 1.5 ns (1.9 ns at ss_hot) and within 0.01 mV after 2.4 ns (2.7 ns). An `.ic` on every switch gate (`xlane.xrx.xdac.xoutK.xbitB.cb` at vdd for a clear bit and 0 for a set one) and arm (`xlane.xrx.xdac.xoutK.armB` at the bit level) removes this.

**The major carry reversed at the bottom threshold (review R28).** Bits 4 and 5 weighed 8 and 16 fins, so code 32 moved 16 fins against 15 and tripped 9 to 9.5 mV below code 31 at tt and ss_hot. Bits 4 and 5 are now three equal 8-fin units that the register drives as a thermometer, and the register supplies every switch gate in both polarities, so the slicer's 22 decode transistors are gone (63 transistors a slicer against 81). The slicer bench finds no reversal at any carry of the low four bits, at both thresholds and every corner.

**A residue of the last decision reversed the new carry at ss_hot.** With 2-fin drain resets code 32 tripped 4.75 mV below code 31 at the top threshold (tt gave +1.75 mV). Building the units from 1, 1, 2 and 4-fin branches, so that the two codes differ by exactly one 1-fin ref branch, gave the same -4.75 mV, so fin scaling was not the cause. The drain nodes were still 7.6 mV apart at the next clock rise at tt. With 6-fin drain resets the step is +2.25 mV, and the decision time at ss_cold goes from 85.3 to 88.4 ps against 90.

**Drain-end switches weakened the trim.** They removed the reversal but left only 24 mV of reach below code 32 and a 17.5 mV step from 33 to 34 at ss_hot. Much of the trim's strength comes from the branch-node charge, so the switches stay at the tail end. A current-steering trim reached only 17 mV below code 32 at tt and stepped -0.15 mV from code 0 to 1, and a trim on the ref side alone sat 32 mV off at code 32 and then reached only 30 mV below it.

**Cheaper slicer searches moved the trip points.** A 5 ps largest step in place of 2 ps cut a seeded slicer deck from 21.3 to 9.2 CPU s but moved its trip points by 0.8 to 1.6 mV, and reltol=3e-3 moved one by 0.4 mV without saving time. Two seeds in one deck took 44.7 CPU s against 42.1 s run apart, over the same 2,340 time points, and moved a trip point by 0.4 mV. The slicer runs are unchanged.

## Whole lane

**The operating point of the whole lane does not converge.** Dynamic gmin stepping, true gmin stepping and source stepping all fail, and the transient op that follows runs for many minutes. The AC-coupled forwarded-clock path sits at its trip points, the slicer latches and the retimer flip-flops have symmetric states, and the DAC has hundreds of switched nodes. The deck now starts from initial conditions (`uic`). The RC-CR first limiters start low as in the receive clock decks, and the DAC outputs and each slicer's `gref` and `gtrim` start at their threshold (written by the bench into `codes.spice`), because the first DAC's 1 pF outputs settled through its 100 kΩ fine string far more slowly than the run. The R-2R DAC's switches and arms start at their code as well, and the receive amplifier and the RC-CR bias at their operating point (see the start-up entry below).

**Kit buffers on the data pins stalled the transient.** With the sixteen BUFx2_ASAP7_75t_L cells between the PWL sources and the mux data pins, the whole-lane transient slowed to a crawl between 110 ps and 150 ps and did not reach 150 ps in 150 CPU seconds, with KLU or Sparse and with trapezoidal or Gear integration. The kit cells' extracted networks of sub-ohm resistors and attofarad capacitors cannot meet the default abstol of 1 pA, as the driver bench had found. The deck now sets `.options abstol=1e-11`, and the kit buffers are back on the data pins. A 1 ns trial of the whole lane with them took 88 CPU seconds, against 68 without them.

**The default time step limit doubled the run.** With `.tran 1p` the largest step is 1 ps, and the first nanosecond of the lane took 138 CPU seconds over 1,086 points. A largest step of 5 ps took 68 CPU seconds over 422 points, and 10 ps took 87, because each point then needed more Newton iterations. The deck used 5 ps, and now uses 3 ps, because 5 ps stopped the fast corner (see the transmit clock path).

**An X-line multiplier does not reach the OSDI devices.** The first forwarded-clock driver was one `driver_slice` with `m=48`, which ngspice applies to no OSDI transistor, so it was a single slice. The forwarded clock now uses `tx_driver` from `circuits/tx_lane.sp`, the same driver and pad as the data lane.

**Two drivers on `rck0`.** The 28-word run could not be compared, because `rck0` rose after a rise of `clk` instead of after a fall. `lane.sp` had named the replica's ck0 phase `rck0`, the same as the retimer clock port. The replica phases are now `rep_ck0` to `rep_ck270`. This fix has not been run.

**The whole-lane transient costs far more than one CPU second per bit.** KLU is used because the 18,000-equation matrix made Sparse 1.3 slower still. Matrix load (the BSIM-CMG device evaluation) takes about 80 % of the time.

**The trapezoidal rule stopped at the RC-CR limiter.** A 41 ns tt run with the trapezoidal rule, a largest step of 5 ps and the kit buffers failed at 2.48 ns with a time step too small at the bench clock input `ip`, while the replica's ck0 still clashed with `rck0`. After that clash was mended, the same run failed at 13.2 ns with a time step too small at `xlane.xfwd_quad.q1`, the first limiter of the RC-CR output. The deck now uses Gear integration.

**A lane run long enough for 254 symbols did not fit in CI.** The trapezoidal run above reached 13.2 ns in 20 to 25 CPU-minutes, so an 82-word run would have cost about 80 CPU-minutes a corner. With the R-2R DAC, the merged drivers, the retimers' own flip-flops, Gear integration with 3 ps steps and the looser tolerances, the 77-word run (38.6 ns) took 1,924 to 2,704 CPU seconds of ngspice a corner in CI with every core busy, 50 to 70 CPU seconds a simulated nanosecond against the 30 aimed for. The row now compares 264 or 265 symbols at every corner, and its cost stays open.

**Symbol errors with an open eye.** The 32-word runs of the first lane kept the eye open at every corner that finished, yet made errors at the slow corners with the phase code derived at tt. With codes trained on the model, the 77-word CI runs made 10, 54, 19 and 10 errors in 265 symbols at tt, ss_hot, ss_cold and ff_cold, with smallest eyes of 50.6, 21.8, 38.3 and 55.1 mV. The trained phase and thresholds miss the transistor eye centre for the two reasons given in the entries on the trained phase and on the thresholds below, and the ss_hot eye over 265 symbols (21.8 mV, 0.344 UI) is smaller than over the 49 symbols of a 14 ns run (40.7 mV, 0.552 UI). The entry on attempts on the trained lane below gives what the fixes did.

**Start-up took 8 ns.** In the 7 ns tt run with the 400 fF coupling capacitor, the slicer clock first toggled at 2.5 ns and its phase against ck0 moved from 166 to 190 ps over the next 3 ns. The receiver's bias node charged through its 6 kohm feedback resistor into the 400 fF coupling capacitor (about 2.4 ns), and the RC-CR bias node (200 fF on two 2-fin diodes) started at 0 V and settled over about 2.5 ns. The coupling capacitor is now 100 fF, which puts the coupling corner near 450 MHz, and the lane bench finds the amplifier's self-bias and the RC-CR bias in a small operating-point run of those two blocks and starts both from there. The slicer clock then toggled from 1.3 ns. With the phase interpolator in the path the clock still moved by about 25 ps between 3 and 5 ns, because the interpolator's mixing nodes follow the duty of the RC-CR outputs, which settles only once the forwarded clock at the far pad and the receiver's coupling have settled (about 2 ns and 3 ns). The lane compares symbols from 5 ns (open, against the 3 ns aimed for).

**Kit flip-flops in the retimers.** Each kit flip-flop carries about 800 extracted resistors and capacitors, and the twelve in the retimers were most of the deck's nodes. The retimer now holds two static transmission-gate flip-flops of its own (16 transistors each, with wire loads), clocked by the slicer clock buffer's rck and its complement so no local inverter skews master against slave. Clock to output is 24.5 ps at ss_hot.

**The retimer's flip-flops raced through when rck0 and rck0b overlapped.** The first own flip-flops took ck and ckb from the slicer clock buffer as the two phases of their pass gates. In the lane, rck0b rose 12 ps before rck0 fell, so during each overlap the master and the slave of the flip-flop clocked by ckb were both open, and the next decision reached q1. A 14 ns tt run made 5 and 6 symbol errors, every one on the streams of the ckb flip-flops, with the slicer input clear of its thresholds at every sampling edge. Each flip-flop now makes the complement of its own clock with a local 2-fin inverter, as a kit flip-flop does, and a block run with 15 ps of overlap between ck and ckb captures correctly at tt, ss_hot and ff_cold.

**Looser tolerances.** The first trained 14.1 ns tt run cost 824 CPU seconds (58.4 s/ns on a loaded machine). With `reltol=2e-3` and `trtol=10` the same run cost 636 CPU seconds, and its smallest eye moved from 56.94 to 56.59 mV and its width from 0.680 to 0.688 UI, so the deck keeps the looser tolerances. In a 1 ns profile of the earlier deck, device evaluation was 88 % of the time, and the looser tolerances cut the Newton iterations from 1,993 to 1,259 over 479 and 328 time points.

**Trims trained on offsets that the transistors do not have.** The model draws a fixed offset for every slicer of every lane, and its lane 0 trained trims of 24 to 31 against them. The transistor lane carries no mismatch, so those trims put up to 11 mV of offset into its slicers. The lane bench now trains with lane 0 free of slicer offsets (`--nominal-lane0`), which gives trims of 31 on every slicer.

**Thresholds midway between held levels.** Training reads each level with the transmitter holding it, so with the post tap on it measures the DC levels, which differ from the centres of the PRBS eyes by the sum of the cursors other than the main one. At tt with post code 5 the outer thresholds came out about 13 mV from the eye centres (79 and 252 mV against eye centres near 91 and 240 mV). The middle threshold is not affected. Step 5 now scans each threshold over 64 codes 2 codes apart with PRBS running at the phase found, moves it to the middle of the lane's longest run of error-free codes, and sweeps the phase again. On the typical tables of the logic bench the scan moved the worst threshold of each lane 13.4 to 16.8 mV from the midpoint of its held levels, and left every lane's thresholds within 1.7 to 3.7 mV of the PRBS eye centres at the trained phase (0 of 139 checks failed, the check now judging against the eye centres), and a PAM4 training grew from about 49,000 to 56,320 word cycles in the behavioural testbench.

**The trained phase sampled late.** In 14.1 ns runs the trained code put the even slicers' edge 25 ps (tt) and 27 ps (ss_hot) and the odd slicers' edge 20 ps and 19 ps after the eye centre of the transistor lane. At ss_hot, where the eye is 0.552 UI wide, this and the threshold offsets above made 12 symbol errors in 69, and at tt 1 in 69. The receive delay is not the cause: at tt the lane's delay from the forwarded clock's mid-swing rise at the far pad to the slicer clock is 81.9 ps modulo 250 ps, against 78.4 ps in the model's table at the trained code. The transmit side is. The model takes the forwarded clock to leave like data, folding the data pulses into a 1010 pattern, which puts the eye centre 93.1 ps after the clock's rising crossing modulo a UI. In the lane it is 60.7 ps after, so the forwarded clock arrives about 32 ps later against the data than the model assumes. The replica mux drives both planes of the forwarded-clock driver, twice a data mux's load (about 130 fF against 68 fF), through the same 10 and 32 fin output stage, and its high time is 130 ps, so its edges lag the data muxes' edges. The fix chosen is a replica that drives each plane from a mux of its own, so that each carries exactly a data mux's load, as the next entry describes.

**The replica mux carried both planes of the forwarded-clock driver.** One replica mux4 drove the MSB and LSB legs of all 48 slices of `tx_clock_driver`, twice a data mux's load, through the same 10 and 32 fin output stage. In the clock bench's replica deck, with a data path (two data mux4 into `tx_driver_merged` at post code 0 and trim code 8) clocked from the same replica phases, the forwarded clock pin crossed mid-swing 18.1 ps (rise) and 15.2 ps (fall) after the data pin at tt, and 13.8 ps and 17.0 ps after it at ss_hot. `tx_clock_driver` now has separate msb and lsb inputs, wired as in `tx_driver_merged`, and the lane drives each from a replica mux4 of its own, both on the same 1010 ties and replica phases. The clock pin then crosses 0.5 ps (rise) and 0.4 ps (fall) ahead of the data pin at tt, and 0.5 ps ahead at ss_hot. The replica mux's high time matches the data mux's within 0.07 ps (130.65 against 130.66 ps at tt, 144.65 against 144.72 ps at ss_hot), so the high time above 125 ps is the mux's own rise-fall skew and not its load. Replica spacing stayed within 0.003 ps and mux alternation within 0.0015 ps, and every mux output period was within 0.004 ps of 250 ps. These are single runs of the clock bench's replica deck alone at tt and ss_hot (wire scale 1) with the split driver. The earlier wiring was run in a scratch copy of the same deck. The earlier replica deck, one replica mux and no data path, gave a high time of 128.1 ps at tt and 150.5 ps at ss_hot. Every figure is from the schematic. The change accounts for about half of the 32 ps by which the forwarded clock left late in the lane runs. The rest is not explained by this deck, because it clocks the replica and the data muxes from the same chains. In the lane the replica chains at t08 carry two mux4 blocks, while the lane chains carry four and a logic inverter, and one more mux4 on the chains delayed the mux output edges by 1.5 ps at tt and 2.0 ps at ss_hot.

**Attempts on the trained lane.** Each attempt below is a set of 77-word lane runs with codes trained on the model at the same corner (symbol errors in 264 or 265 symbols, smallest eye, slicer clock alternation). The mean offset of the slicer clock's edges from the transistor eye centre is taken at vdd/2 on the slicer clock, against the best sampling delay of the lane's own eye measurement.

| Attempt | tt | ss_hot | ss_cold | ff_cold | ss_hot, wires 2x | ss_cold, wires 2x |
|---|---|---|---|---|---|---|
| Codes from the model, thresholds midway between held levels (CI run of revision 8d2127e) | 10, 50.6 mV, 1.49 ps | 54, 21.8 mV, 2.76 ps | 19, 38.3 mV, 2.68 ps | 10, 55.1 mV, 1.34 ps | block runs stopped | 79, not aligned |
| 1. Thresholds centred by the eye scan of step 5 | 0, 50.4 mV, 1.93 ps | 8, 21.8 mV, 4.29 ps | | | | |
| 2. and a replica mux on each plane of the forwarded-clock driver | 0, 50.3 mV, 2.02 ps | | | | | |
| 3. and the skewed mux4 taper | 0, 49.9 mV, 2.20 ps | 3, 29.4 mV, 3.19 ps | 0, 40.3 mV, 1.97 ps | 0, 55.3 mV, 1.44 ps | not aligned | 5, 30.9 mV, 3.99 ps |
| 4. and 6-fin mux4 slot stacks with chains resized for them | 0, 52.7 mV, 2.37 ps | 1, 37.5 mV, 3.35 ps | 0, 45.1 mV, 1.48 ps | 0, 56.6 mV, 1.23 ps | 39, 33.5 mV, 4.31 ps | 2, 43.0 mV, 3.80 ps |

The first attempt moved the trained thresholds to 93, 165 and 239 codes at tt (from 79, 164 and 250), and the slicer clock's rising and falling edges to 11.4 and 6.1 ps after the eye centre. The second moved them to 3.8 and 8.9 ps before it, which matches the 15 to 18 ps that the replica deck gave for the forwarded clock's earlier late launch. The third opened the ss_hot eye from 21.8 to 29.4 mV and its width from 0.344 to 0.424 UI. The ss_hot errors that remain are on the top threshold: read at the slicer clock's edges, the one symbol on the wrong side of a threshold is a level 3 at 222.6 mV against a top threshold of 224.5 mV. The model trained that threshold to code 237 (225 mV), while the transistor top eye is centred at 215 mV with a height of 29.6 mV, because the model's eye at ss_hot is 52.7 mV against the transistors' 29.4 mV. The model builds each symbol from the MSB and LSB pulses scaled to the static levels, and at ss_hot the joint pulse misses their sum by up to 4.1 % of its peak, so a joint pulse in the model's tables is the next step. With doubled wires at ss_hot the slicer clock toggled every period only from 5.6 ns and reached its final phase at about 7.6 ns, so the symbols from 5 ns could not be aligned. The runs of attempt 3 at tt, ss_hot, ff_cold and ss_hot with doubled wires used the trapezoidal level table, and a table made with Gear integration (see the entry on the level windows) gave the same trained codes there. At ss_cold the Gear table changed the trained level trim from 0xa7 to 0xc7, and both ss_cold runs above used it. Every run was made with `signoff sim` on the working tree of its attempt, on the schematic. The two runs of attempt 4 with doubled wires already started the comparison and the alternation after the last irregular retimer clock period, the others from 5 ns. The fourth opened the ss_hot eye from 29.4 to 37.5 mV and its width from 0.424 to 0.520 UI, and brought the model's error there from 79 % to 40 % (24 % at ss_cold, 9.8 % at tt, 5.2 % at ff_cold). Its one error at ss_hot is not traced to a symbol. Read at the slicer clock's mid-swing crossings, every symbol is on its right side, the closest a level 3 sampled by an odd slicer 1.7 mV above the top threshold. The odd slicers sample on the complement clock, and the slicer clock's high time there is 116.5 ps against 123.0 ps on the spine, so they sample 12.2 ps before the eye centre while the even slicers sample 4.5 ps before it. The slicer clock buffer's block testbench (`benches/blocks/rx_clock_slicer_clock_buffer.sp`, a 40 ps spine edge through 100 ohm) gives a clk duty error of -7.2 ps at tt, -13.5 ps at ss_hot, -9.9 ps at ss_cold and -4.4 ps at ff_cold, and clkb rises 5.6 to 11.1 ps early. Its input stage and drivers have equal PMOS and NMOS fins, so every rise is slower than its fall. With 5 PMOS fins in the input stage and 20 in the clk and clkb drivers the same testbench gave duty errors of 0.9, -1.5, 0.4 and 1.8 ps and clkb offsets of 0.7, -2.0, 0.2 and 1.5 ps at tt, ss_hot, ss_cold and ff_cold, so this is the next change to the block (scratch runs of the testbench with edited copies of the cell). A scratch lane run at ss_hot with that cell (and the same size in the tap loads) trained phase 59 and thresholds 89, 162 and 236, and its slicer clock's rising and falling edges sat 6.2 and 2.6 ps before the eye centre. Its eye was 38.5 mV and 0.528 UI and its alternation figure 2.51 ps, and it still made 1 error in 264. The error was not traced to a symbol. Every symbol then lies at least 7.0 mV from its thresholds at the slicer clock's crossings, and the six closest are all level 3 above the top threshold, which the model trained to 224 mV against a transistor eye centre of 217 mV, so a top threshold nearer the centre would widen the smallest margin. The cell change was not taken into this revision.

**The slicer clock's period changes follow the clock lane's neighbours.** The lane bench's alternation figure is half the largest change between consecutive periods of the slicer clock. In the CI runs of revision 1af38bc the mean difference between even and odd periods was only 0.07 to 0.31 ps at tt and ss_hot, while the periods themselves varied by 0.72 to 0.83 ps rms at tt and 1.30 to 1.37 ps at ss_hot, so the figure measures period jitter rather than alternation. A 12 ns scratch copy of the tt lane deck (schematic) with the forwarded clock channel's two neighbours held at 0 V gave 0.23 to 0.24 ps rms at the slicer clock and a figure of 0.44 ps over 5 to 12 ns, against 0.85 to 0.93 ps rms and 1.80 ps over the same window of the CI run. The neighbours' far-end crosstalk moves the forwarded clock's crossings at the far pad by 0.29 ps rms, and the receive clock path triples it (0.88 to 0.94 ps rms at the spine). The jitter does not follow the lane's own data: regressing the slicer clock's edge times on the sampled levels left their spread unchanged.

**The receive clock stalls during start-up at ss_hot with doubled wires.** In the CI run of revision 1af38bc the spine clock toggled at 1.0 and 2.6 ns and then not again until 5.1 ns, and reached its final phase at about 7 ns. An 8 ns scratch copy of that deck (schematic), with the data lanes removed and a tap load in place of the receive lane, shows the cause. The RC-CR's q output stayed high from 1.25 to 1.75 ns, so the mixing nodes' mean moved from 0.33 V to 0.50 V and back to 0.35 V only by 4.5 ns. The AC-coupled comparator inputs followed it, and from 2.75 to 4.5 ns gn sat about 50 mV above gp, so the comparator's output stayed low. The bias of the RC-CR limiters and of the receive amplifier settles within about 2.75 ns, and the mixing nodes' mean follows the limiters' duty. Starting these nodes at their running levels, or a faster bias for the comparator inputs, would shorten the start-up. The lane bench now starts its comparison after the last irregular period of the retimer clocks and prints the start as compare_from_ns. With the 6-fin mux stacks the same corner stalled from 2.6 to 4.9 ns, no period after 5 ns was irregular, and the comparison from 5.15 ns found 39 errors in 264 while the slicer clock's phase came in from 23 ps off at 5.1 ns to within 3 ps at about 7 ns.

**Lane cost follows the transistors more than the step.** At a 5 ps largest step a 12.1 ns tt run took 22 % fewer time points than at 3 ps but about 21 % more CPU a point, so only about 9 % less in all, and it read the slicer clock's alternation 1.1 ps higher (3.08 against 2.00 ps), with the eye within 0.9 mV. The lane costs about 20.6 ms a transistor for each simulated ns, so 1,600 transistors give about 33 CPU s/ns, and 25 needs about 1,200 transistors or fewer Newton iterations a step. `vntol=1e-5` gave 42.1 against 44.5 CPU s/ns with an identical eye and was not adopted. The 16 kit buffers on the mux data pins are replaced by their 6-fin output stage fed with inverted bits (9.6/8.2 ps edges into 1 fF against 7.9/7.4 ps), and the replica's data pins are tied to the rails, which took the bench's kit cells from 104 transistors to 32.

**Calibration after the eye scan.** A slicer's offset moves with its threshold, from about 21 mV at the bottom threshold to 13 mV at the top one at tt in the model's first table of measured offsets. The eye scan moves each threshold after the final calibration, and slicers without noise leave a residual of up to one trim step, so on the typical tables 20 of the logic bench's 139 checks failed (worst residual -3.98 mV against a 3.8 mV step). Step 5 of the training now calibrates the six slicers again at the centred thresholds before the second phase sweep, which adds 48 readings and brings the bench to 0 of 139.

**The trained lane after the timing repairs.** In the clean-clone CI run of revision c3c4ba7 (5 ps largest step) the lane made no symbol error in 265 at tt, ss_hot and ss_cold and at both slow corners with doubled wires, with smallest eyes of 58.32, 51.06, 53.35, 52.48 and 51.94 mV against 52.7, 37.5, 45.1, 33.5 and 43.0 mV before, and the model's eye within 0.29 to 6.23 % of the transistors' (40 % at ss_hot before). The mux's edges no longer move with the data, the odd slicers no longer sample early, and training sees the slicers' measured offsets.

**The lane with edge tables, the 2.5 ns start and the alternation mends.** In the clean-clone CI run of revision 0fd6371 (3 ps largest step, schematic) the lane made no symbol error in 264 or 265 at every corner and with doubled wires, with smallest eyes of 57.23, 52.19, 54.37 and 57.03 mV at tt, ss_hot, ss_cold and ff_cold and 50.10 and 53.88 mV at ss_hot and ss_cold with doubled wires. The model's eye read 4.73 to 10.64 % from the transistors' (6.23 % at most with the kit-buffer pulses, whose slower edges hid part of a gap that lies outside the transmit pulses). The true alternation was 0.19 to 0.50 ps against 0.50 to 1.33 ps before, and the alternation figure 0.94 to 2.22 ps, still over 2 ps at ss_cold. The comparison started at 2.517 to 2.618 ns, and the deck of 1,594 transistors cost 30.4 to 38.2 CPU s a simulated ns with every core busy.

**The 5 ps step stopped the lane at ff_cold again.** With the clock tree's own inverters the steps testbench cleared 5 ps at every corner, but the whole lane at ff_cold stopped at 10.1 ns with a time step too small at the interpolator's spine pre-driver (`xlane.xphase.s3`). The lane is back at a 3 ps largest step, which also reads the slicer clock's alternation about 1.1 ps lower, for about a tenth more CPU time.

**The sampling part's operating point failed at ss_cold and ff_cold.** With the interpolator's reset the sampling decks started the RC-CR's first limiters at their trip points, and the operating point failed through gmin and source stepping at ss_cold and ff_cold (tt and ss_hot converged). They now start one side low, as the receive sweep does, and gave 126.10 and 125.86 ps at ss_cold and 126.43 and 124.30 ps at ff_cold.

**The model bench took a warning for an error.** The transmit path's operating point meets a singular matrix during gmin stepping at ss_hot (the mux4 dummies' gates) and converges by source stepping, as in the clock bench. The table script counted any line with "singular" as an error, so the model bench stopped at every corner but tt. A failed operating point still prints an error, which the script catches.

**Parts that only load a net are capacitors in the lane deck.** The lane deck held 1,658 transistors against 1,600. The 15 spine tap loads (the other lanes' slicer clock buffer input stages, 30 transistors), the three dummies of the logic clock buffer on ck90 to ck270 (6) and the bench's 16 nibble drivers (32) did nothing but load or drive a net. A tap load input draws 0.373 fC over a full 40 ps edge at tt (0.53 fF, 0.47 fF at ss_hot and 0.63 fF at ff_cold), and a logic clock inverter 0.166 fC over a 20 ps edge (0.237 fF, 0.210 and 0.280 fF), with the rise and fall within 0.01 %. They are now capacitors of the tt figure scaled by cap_scale. The 6-fin nibble driver held its pin through 1.2 kohm high and 0.89 kohm low and gave 10.0 and 8.6 ps edges into 1 fF, so each nibble bit is now an 11 ps ramp behind 1 kohm, which gives about 9.0 ps into the same load by hand calculation (not simulated). The deck holds 1,590 transistors, and a 12.1 ns tt run with the same codes read the same figures: 0 errors in 73, smallest eye 61.60 against 61.61 mV, energy 0.4132 pJ/bit both, model error 3.17 against 3.18 %. The 11 ps ramps add two breakpoints every 500 ps, which took 2 % more time points.

**The lane's comparison starts at 2.5 ns.** With the interpolator's reset the slicer clock is within 1 ps of its final phase from 2.0 ns at tt and from 2.7 ns at ss_hot with doubled wires, and 1.15 ps early there at 2.42 ns (12.1 ns scratch runs, schematic). With the settle time at 2.5 ns the comparison started at 2.516 ns at tt and 2.590 ns at ss_hot with doubled wires, with no error in 73 symbols at either. Without the receive path's initial conditions (RC-CR limiters, receive amplifier and RC-CR bias all from 0 V), an 8.1 ns scratch run at ss_hot with doubled wires had the slicer clock stop after 0.33 ns and restart at 4.12 ns, and its phase came in from 52 ps early at 4.12 ns to 5.3 ps at 6.91 ns and 2.5 ps at 7.92 ns, so it was not within 1 ps by 8 ns.

**The receive sweep's interpolation misses the trained code.** The interpolator's steps alternate within each group of four codes (at tt 1.82 to 1.89 ps from code 112 to 115 and 2.80 ps from 115 to 116), so the sweep at every fourth code, which is linear in between, is 0.77 ps late at code 115, the code trained at tt, 1.23 ps at worst and 0.39 ps rms against the sweep of every code. Every eighth code gives 0.69 ps at code 115, 1.26 ps at worst and 0.47 ps rms, and every second code would still miss code 115 by 0.49 ps. At tt the three sweeps took 205, 84 and 73 CPU s. The lane keeps every fourth code.

**Source breakpoints set a quarter of the lane's steps.** In a 12.1 ns tt run of the 1,590-transistor deck, 1,507 of 5,572 steps were shorter than 1.5 ps, and nearly all began within 5 ps of a corner of the I and Q clock sources, of the neighbours or of the nibble bits. Aligning the neighbours' corners with the clocks' (first change at 637.5 ps, 25 ps neighbour edges) took 9.8 % fewer points and 17 % less CPU (30.2 against 36.4 CPU s/ns on a busy machine), but it moved the neighbours against the victim and the forwarded clock: the smallest eye fell from 61.60 to 59.20 mV and the true alternation rose from 0.31 to 0.79 ps. It was not taken.

**The lane's CPU figure depends on the host.** The clean-clone CI run of revision 7aee124 gave `cpu_seconds_per_ns` of 14.6 to 17.8 at the six lane runs, where the run of revision 0fd6371, with the same deck but for the converter's first inverters, gave 30.4 to 38.2 on another 8-core host. The whole CI run took 1,456 s against 3,435 s, and the landed CI runs took 53 to 63 minutes. The row is met on the faster host and missed on the slower one, and the sign-off fails its open-items row where nothing fails under it, so the row stayed listed for the slower host and the faster host's CI ended in SIGNOFF FAIL on that row alone. The CI run of revision 4ffc1e5 on the project's CI host then took 1,494 s and 144.4 CPU-minutes and failed on that open-items row alone, so that host is now of the faster kind, and the row was taken off the open items, together with the plan's CPU budgets for the lane's block runs (120 CPU s), the model bench's tables (420) and the receive sweep (150), which that kind of host meets. On a host like the one of revision 0fd6371 the lane row fails again, and so it did in the clean-clone CI run of revision b3c3a14 on the development host, which had run revision 5810441 at 15.8 to 19.1: it gave 27.9 to 33.9 CPU s a simulated ns for decks of the same cost, and every other bench took two to two and a half times its CPU seconds of the earlier run, so the host itself ran slower. A figure counted in Newton iterations times devices would not depend on the host.

**The lane deck's cost came from its sources and its step, not its size alone.** The CI run of revision ef54061 on the project's CI host gave `cpu_seconds_per_ns` of 30.3 to 34.4 at the four corners (34.4 at ff_cold) against 25, and the whole run took 2,791 s and 304.0 CPU-minutes, over the 45 minutes and 300 CPU-minutes allowed. A scratch copy of the 36.1 ns tt deck took 65,106 Newton iterations over 17,677 time points, about 3.7 a point, with and device evaluation about 89 % of the time. A largest step of 3 ps needs 12,033 points, so about a quarter of the points were short steps cut at the corners of the pulse and PWL sources (see the entry on source breakpoints above). Sources of the `B` kind with `v = pwl(time, ...)` or an expression of `time` set no breakpoint, and every ramp (11 ps nibble bits, 20 ps neighbours, 25 ps clocks) is longer than the step, so each corner falls inside a step and the integration error control takes it. Scratch runs of the whole deck to 36.1 ns with the trained codes of each corner's lane run (schematic, development host, five to eight runs at once, so the CPU seconds compare only roughly; the iterations do not depend on the host). The rows marked before give the CPU seconds of the lane bench's own runs of the earlier deck that day (`signoff sim`), and the tt iterations and points of an earlier scratch copy of the same deck:

| Deck | Corner | Iterations | Points | CPU s | Eye mV / UI | Alternation / true, ps |
|---|---|---|---|---|---|---|
| pulse and PWL sources, 3 ps, reltol 2e-3 (before) | tt | 65,106 | 17,677 | 581 | 56.96 / 0.696 | 1.030 / 0.131 |
| B sources | tt | 52,754 | 13,427 | 529 | 56.76 / 0.712 | 1.036 / 0.071 |
| B sources, reltol 3e-3 | tt | 50,337 | 12,696 | 500 | 56.69 / 0.712 | 1.048 / 0.059 |
| B sources, 3.5 ps | tt | 48,455 | 12,184 | 468 | 56.03 / 0.712 | 1.188 / 0.064 |
| B sources, reltol 3e-3, 3.5 ps | tt | 44,446 | 11,043 | 423 | 56.02 / 0.712 | 1.158 / 0.070 |
| reference: B sources, 2 ps, reltol 1e-3 | tt | 78,787 | 20,789 | 778 | 58.29 / 0.696 | 1.229 / 0.078 |
| before | ss_cold | | | 560 | 54.47 / 0.688 | 2.311 / 0.343 |
| B sources | ss_cold | 50,084 | 12,738 | 486 | 54.23 / 0.704 | 2.407 / 0.441 |
| B sources, reltol 3e-3 | ss_cold | 48,237 | 12,277 | 470 | 54.21 / 0.704 | 2.554 / 0.429 |
| B sources, reltol 3e-3, 3.5 ps | ss_cold | 42,767 | 10,772 | 414 | 53.52 / 0.704 | 2.599 / 0.417 |
| reference: B sources, 2 ps, reltol 1e-3 | ss_cold | 73,760 | 19,842 | 720 | 54.97 / 0.688 | 2.612 / 0.441 |
| before | ff_cold | | | 653 | 57.24 / 0.704 | 0.866 / 0.147 |
| B sources, reltol 3e-3 | ff_cold | 52,972 | 13,092 | 536 | 56.72 / 0.712 | 0.986 / 0.147 |
| B sources, reltol 3e-3, 3.5 ps | ff_cold | 48,767 | 11,502 | 463 | 55.65 / 0.720 | 1.034 / 0.150 |

The B sources alone took 19 % fewer iterations at tt, and reltol=3e-3 5 % fewer again. The iterations a point stayed near 4 in every deck, and neither `abstol=1e-9` (8.1 ns scratch runs) nor `vntol=1e-5` or `1e-4` (4 ns scratch runs) changed them. The 3 ps deck was not converged either: against the 2 ps reference it read the smallest eye 1.3 mV low at tt and 0.5 mV low at ss_cold, and the sampling clock alternation 0.20 and 0.30 ps low, so the 2.31 ps of the listed miss at ss_cold was partly the step's. The 3.5 ps deck reads the eye 2.3 and 1.5 mV low, on the safe side of the eye rows, and the alternation within 0.07 ps. A 4 ps step read the alternation 0.45 ps higher at tt in earlier scratch runs (1.476 against 1.030 ps), and 5 ps stopped ff_cold, so the deck now runs B sources, a 3.5 ps step and reltol=4e-3, and 65 words past the settle time instead of 67, which compares 256 or 257 symbols against the 254 asked for. reltol=4e-3 with 70 words took 7 % fewer iterations at tt and ff_cold than reltol=3e-3 with 72 words (41,280 against 44,446, 45,106 against 48,767), and moved the smallest eyes by -0.1 to +1.0 mV and the alternation by -0.23 to +0.17 ps over the six lane runs, where the last eight symbols also dropped out. The lane bench's runs of this deck (`signoff sim`, one run a corner, six at once on the development host, schematic) read 0 errors at every corner and with doubled wires, 256 or 257 symbols, smallest eyes of 56.31, 52.12, 54.10 and 55.53 mV at tt, ss_hot, ss_cold and ff_cold (50.33 and 53.67 mV at ss_hot and ss_cold with doubled wires), model agreement 5.18 to 11.20 %, and `cpu_seconds_per_ns` of 10.8 to 12.6, where the deck before read 15.5 to 18.1 at tt, ss_cold and ff_cold on the same host earlier the same day. The clean-clone CI run of revision e22485b on the same host read the same lane figures with 11.8 to 13.5 s/ns, and took 1,320 s and 146.9 CPU-minutes in all. The 37 % fewer iterations at tt would bring the 34.4 s/ns of the slower host to about 22 to 24 s/ns, which has not been run there.

**A B source's PWL runs on past its last point.** The first B-source stimulus ended every nibble bit and neighbour on the ramp of its last change, and a B source's `pwl` carries the last segment's slope on beyond its last point, so a source that ended on a 0.7 V rise over 11 ps would have reached tens of volts by the stop time. A two-point check deck read 1.05 V at 1.5 ns for `pwl(time, 0, 0, 1n, 0.7)` and 0.70 V once a flat point at 1.1 ns was added. In the lane the last change came within 0.5 ns of the stop, after the last compared symbol, and a tt run with the closing point read the same eye and alternation as one without it, but the generator now closes every source with a flat point 1 ns after its last, which also gives a source that never changes the two points that `pwl` needs, and a unit test checks that all twenty sources end flat.

## Training logic

**The first sequencer was too large for the flow and for Icarus.** Calibrating all six slicers of every lane at once needed a 16-bit count, a comparison and a stored count per slicer, so the receive lanes returned 96 counts and the sequencer held 1,536 flip-flops of counts alone. Yosys made 118,049 cells with 14,338 flip-flops, and Icarus had not finished compiling that netlist after 15 minutes. The slicers are now calibrated one after another, and a reading returns the count of the one slicer selected, which brought the design to 77,998 cells. Offset calibration takes six times as many readings (48 instead of 8 a step), which is small beside the 1,572 readings of the level sweep. The choice between trims r and r+1 and the threshold sums were then moved from per-lane logic into the shared lane loop, which brought the design to 69,859 cells with 11,402 flip-flops (sequencer 39,317, register block 6,942, each receive lane 1,181).

**Icarus compile time grows faster than the netlist.** A 2-lane netlist (16,682 cells) compiled in 7.5 s and ran the reset test in 1.9 s, while the 16-lane netlist (77,998 cells) did not compile within 5 minutes, even with its nets split into single bits. With the hierarchy kept (`read_slang --best-effort-hierarchy`), the whole reset test, synthesis included, takes 3 min 45 s and reads `reset_unknowns = 0` over 1,593 output bits. It is still too slow for `make test`. A planted fault (the post-tap flip-flops without reset, 2 lanes) read `reset_unknowns = 8`, exactly its 8 bits.

**A self-synchronous PRBS checker passes a stuck-low input.** The prediction b[n] = b[n-6] xor b[n-7] holds for an all-zero stream, which is the generator's lock-up state, so a lane whose slicers read nothing would check clean in the phase sweep. The checker counts an all-zero word as a whole word of errors. PRBS7 has no run of more than six zeros, so a real stream never trips this.

**No deterministic reading of an offset finer than a trim step.** The calibration switch ties a slicer's input to its own reference, and there is no second DAC output to apply a known small difference. In calibration a noiseless slicer reports only the sign of its residual offset. The level sweep reads each level at trims r and r+1 and interpolates with the calibration counts, which resolves below a step only where slicer noise spans a step. A noiseless slicer keeps up to half a trim step of residual at each level (about 2.1 mV at level 0 and 0.7 mV at level 3 from the review's step sizes), so the spacing of levels 0 and 1 can read about 2.8 mV off, against the 2.3 mV that the 0.97 guard band leaves over 0.95 on a 117 mV spacing. This stays open until the model bench reports the level mismatch read by the logic against the true one.

**The sweeping slicer was calibrated at fixed codes.** Slicer 2 was first calibrated at the nominal levels 0, 117, 233 and 350 mV before each level was read. With the post tap on, the levels sit at about 44, 132, 218 and 307 mV, and a trim of many codes then reads a level several mV off, because the trim step changes with the input level. In the behavioural testbench, a lane with its levels at 40 to 302 mV and 24 mV of offset on slicer 2 read a level 5.9 mV off. Each level is now read once first, and slicer 2 is calibrated at that reading, which brought the largest error to 1.25 mV for 44 more readings.

**Coordinate search of the level trim.** Searching the two 4-bit fields one after the other (32 codes instead of 256) reaches the best code only when the fields act independently. In the behavioural testbench the pull field also moves level 3, and the search kept weight 14 and pull 0 (ratio 0.986) where weight 13 and pull 3 would give 0.991. Both pass 0.97. The model's level tables give one field at a time with the other at 8, which also assumes independent fields.

**The phase width enters the register map as a macro.** A top-level SystemRDL parameter set to 7 made the register generator rename every generated C type, and the hierarchical type style renamed the lane structure that the model uses, so `PHASE_BITS` enters the register map as a preprocessor macro that `rtl/generate_regs.sh` reads from `rtl/gorva_pkg.sv`.

**The interpolator's reset follows the code.** `rx_phase` is a register, so the code and `rx_phase_rst` change on the same word clock edge, one cycle after the sequencer changes the code. A 2-bit counter holds the reset for 3 word cycles (6 ns) after every code change and from reset until 3 cycles after its release.

## Link model

**No phase code passed on the formula tables.** The first formula set for the model tests had a slow tail of 22 % of the step, so the main cursor was 0.71 and the following cursors summed to about 0.29. With the post tap at its reset code 0 the eye was closed (2 mV), the model's own symbol comparison found errors at every phase code, and the phase sweep found no window. The tail is now 14 % with a 200 ps time constant, which gives about 16 mV of eye with the tap off and 48 mV at post code 6, near the eye budget of the plan. The model also chooses the post tap by its own eye before it starts a training (codes 0 to 12 over 600 PRBS7 symbols with crosstalk), as the plan asks, instead of training with the tap off.

**Level readings up to 11 mV off at the top level.** The slicer's trim step was extrapolated linearly past the top row of slicer.txt. The sweeping slicer is calibrated at threshold code 350, above the 0.292 V row, where the extrapolated step shrank to half, so the same trim code moved the trip point by a different amount at the level it read. Trim step and offset sigma are now held at the end rows outside the table. With that change the four readings sit within about 2 mV of the true levels.

**Eye heights 1.6 % low in the known-eye test.** The delay sweep started at the cursor less 1.5 UI, 62.5 ps off the table's 1 ps grid, so no sampled delay fell on the pulse peak. The sweep now starts a whole number of table steps from the cursor, and the triangle-pulse eye reads 100.00 mV against 100 mV.

**The first analog lane took 1.25 us a sample,** 20 s for 16 million symbols before any logic was added. Each sample summed six scaled pulses per symbol with a branch on every weight, and the threshold, trim step and DAC tables were read again for every decision. The pulse sums are now built once per post-tap and level-trim code for the sixteen bit combinations of a symbol and shared between lanes, the table index advances by one UI per symbol, trip points are kept until a code changes, the input sum is skipped while all three slicers of a parity are on their calibration input, and the receive clock edges are evaluated on a 10 ps grid so that lanes with nearby skews share one evaluation of the logic. With the logic in place, the long run went from 0.98 to 1.8 million symbols a second (16 million symbols in about 9 s), and a training from 34 to 18 CPU seconds.

**The wrapping-window case kept the other window.** A UI's shift swaps the even and odd slicers, so the model gives two passing windows of exactly the same length, 32 codes apart. The logic keeps the first of two equal runs, so a sampling point moved to the wrap kept the window at codes 26 to 35 and the check could not tell a circular search from a plain one. The case now makes the interpolator's steps finer around code 63 than around code 31 (0.7 against 1.3 times the mean), so the wrapping window holds more codes. The logic then keeps codes 56 to 4 and sets code 62, its centre.

**The retrain check assumed even interpolator steps.** The first phase-retrain check expected the code to move by about -10 for a 39 ps drift, from a mean step of 3.9 ps. On the typical tables the steps run from 1.6 to about 5 ps, and the retrain moved the code from 56 to 38, which takes back 28.3 ps modulo a UI and leaves 10.7 ps, because each window is centred in codes rather than in time. The check now asks for the new code at the centre of its window and for the drift taken back to within 0.15 UI, half of a 0.3 UI eye.

**One lane flagged for level mismatch on the formula tables.** With an earlier version of the training logic and post code 7, lane 8 ended training with its level-fail bit set, although its kept code gave a true ratio of 0.98 and the best code reaches 0.998. The levels at post code 7 lie at about 44, 132, 218 and 307 mV, while the sweeping slicer was calibrated at the default calibration codes 0, 117, 233 and 350. The trim step changes by about 0.2 mV a code between 117 and 132 mV, so a slicer that needs ten codes of trim read its level up to 2 mV off, which moved the ratio by about 0.02 against the 0.97 guard band. With the logic as committed, all 16 lanes of the formula set train and lane 8 keeps a code with a true ratio of 0.990.

**A 1 ps time step cost 28 s for one pulse.** The first pulse deck (tx_driver with its 286 devices, five BUFx2 per plane, channel3) took 28 CPU seconds for 2.3 ns at a 1 ps largest step. A 5 ps step took 6 s but moved the pulse edge by 1.4 ps and the peak by 1.1 mV, because the channel's 0.5 mm sections (3.4 ps each) need steps near 1 ps while the edge is on the line. A PWL source with a corner every picosecond, meant to force small steps only near the edge, made the run slower (34 s), because ngspice cuts its step after every breakpoint. Gear integration was worse than trapezoidal at 3 and 5 ps. The decks now run tx_driver_merged with a 2 ps largest step, resampled every 1 ps, which is within 1.2 mV of the 1 ps run at the edge, 0.35 mV at the peak and 0.01 mV after 600 ps, for 6 to 12 s a run at tt.

**The sum of the MSB and LSB pulses misses the joint pulse by 7 mV.** With each run aligned on its own input crossing, the LSB pulse sat 2 ps early, because the LSB input carries half the predriver load and switches faster. All runs now share the source timing and are read from the MSB run's launch. The sum then misses the joint pulse by 1.5 mV at the peak (0.6 %) and by up to 7 mV (2.8 % of the peak) on the falling edge of the pulse at tt. The rest is the legs' own nonlinearity near the edges, so the model's superposition carries that error. The bench prints it as superposition_error_mv on every run.

**Each static level as an operating point needed gmin stepping.** Every `op` of the driver with its trim legs started dynamic gmin stepping, and 31 trim rows of four levels took 94 s with the channel ladder in the deck and 37 to 45 s with its 7 ohm DC resistance. The gmin-stepped points also came out 2.3 mV low at level 3 (321.2 mV against 323.6 mV from a clean operating point and from a held transient). The levels now come from one transient that holds each level for 300 ps, with odd rows running from level 3 down so that no step is larger than one level. It took 8 to 13 s, and a 500 ps window gave the same levels within 0.02 mV. At ss_hot with doubled wires the 300 ps window moved 0.101 mV in its last 40 ps, just over the 0.1 mV settling check, so the lane bench stopped in its block runs. The window is now 400 ps, which moved 0.054 mV there. With 400 ps windows the trapezoidal rule then stopped the ss_cold deck with doubled wires at 32.06 ns (time step too small at the predriver node `postb` of the merged slices). The deck now integrates with Gear, which ran that case to its end with 0.012 mV of settling and gave the tt levels within 0.019 mV of the trapezoidal run.

**The new DAC's operating points went singular without nodesets.** With the R-2R DAC, operating points from a cold start printed singular-matrix warnings on the bit drivers and needed gmin stepping. The deck sets `.nodeset` on each bit cell's complement and arm from the code, as the DAC bench does. Every code took 52 s at tt. Every 8th code and code 511 take 1.3 s, and the linear fill between them is within 0.06 mV of the full sweep at tt. The ladder is also linear in its bits to 0.7 uV, so the nine bit weights alone would give the table, but that holds for this ladder only.

**The bottom-threshold trim is not monotonic around code 32.** The slicer bench found code 32 tripping 9 mV below code 31 at the bottom threshold, so a step from codes 31 and 33 would be negative there. The table takes the slope from code 16 to code 48, bisected to 0.4 mV with four slicers in one deck (11 to 14 s). At tt that gives 3.3 mV a code at the bottom threshold and 2.7 mV at the top, well above the 0.75 mV step measured around code 32 at the top, because the trim is strongly nonlinear away from the centre.

**The buffer bank narrowed the pulse at the driver input.** Five BUFx2 in parallel rise more slowly than they fall into the driver's input load, so a 125 ps source pulse arrived 121 ps wide on the MSB input at tt and 116 ps wide at ss_hot. A train of such pulses sums to about 96 % of the true level, which would put a level error of several millivolts into the model. Each table run now starts with a 320 ps deck that measures the width on every input from 125 ps sources and moves the later source edge by the difference. The inputs then stay within 0.5 ps of 125 ps, and the pulse command refuses any input more than 3 ps from one UI.

**The receive delay sweep costs more than every other table together.** benches/clock/rx_delay_table.sh took 367 CPU seconds at tt (the sweep alone 373 s of wall time), against about 90 s for the other five tables, so one corner takes about 7.6 CPU minutes against the 2 minutes aimed for. Its rx_delay.txt names the columns in a comment line (`# code delay_s`), which neither the model nor `model_tables rx-delay` reads as a header, so the bench turns that comment into the header line before it checks the table. An earlier version of the sweep fell by 12.3 ps from code 31 to code 32 at tt, and `model_tables rx-delay` refuses such a table. The version run last rises at every code (283.7 to 532.4 ps at tt).

**An isolated bit leaves mux4 narrower than a UI.** Launched through the real mux4 (converters and clock chains on its clocks, the lane deck's logic driver on d0), the MSB pulse at the driver input is 104.7 ps wide at tt and 86.2 ps at ss_hot, and the rising output edge of the first 1 after 0s lags by 20 to 39 ps. The model scales each pulse's area to the level table, so the narrow pulse became taller, the model's eye rose to 67.7 mV at tt and 72.9 mV at ss_hot (+28 % and +94 % on the transistor lane's), and training trained no lane. The edge depends on the data, so no single pulse can carry it, and the tables keep the kit-buffer pulses. The next step is a model built from the mux's rising and falling edge responses. The mux latches also start from an arbitrary state and glitch before their first clock, so each such run needs a quiet reference run.

**Edge responses through mux4 in place of kit-buffer pulses.** The pulse tables are now rising and falling step responses. A run of the lane's clock tree and tx_lane_merged records every plane's mux4 output, and each input then has a run of the driver, channel and far pad whose plane inputs replay those outputs. The model adds, for every symbol, the rise or fall of each plane whose bit changed. From a settled tree an isolated one leaves mux4 124.4 ps wide at tt (the post planes 125.7 to 126.2 ps), so the narrow bits of the first try came from the mux's start-up. The mux drives the plane in about 22 ps (20 to 80 %) at tt and 31 ps at ss_hot, against 38 and 55 ps from five BUFx2, so the main cursor is 1 to 2.6 % taller than with the kit buffers. Over the symbols of the CI run of revision c3c4ba7 the model's smallest eye read 1.06, 9.77 and 6.80 % from the transistors' at tt, ss_hot and ss_cold, against 1.08, 6.23 and 4.54 % with the kit-buffer pulses, and a 2.5 ns window in place of 1.5 ns gave 9.75 and 6.22 % at the slow corners. The 1 to 2 transition is linear to 0.7 mV, and the lane bench's neighbours couple only 0.2 mV more than a driven neighbour, so the rest of the gap lies outside the transmit pulses. The edge tables are taken because they come from the real driver input. A lane run at ss_hot trained on them made no symbol error in 265, with a smallest eye of 52.6 mV and a model error of 6.5 % (`signoff sim`, schematic). A separate fall run needed gmin stepping for its operating point with the planes high (3.9 of 8.1 CPU s), so each run rises, holds 20 UI and falls. Replayed with every PWL corner, a run took 15 to 18 s, and resampled every 2 ps inside 160 ps windows it takes 4 to 8 s.

**Training on the model never saw the slicers' systematic offset.** The slicer table dropped the measured trip offset, so training set trims near 31, while the transistor slicers sat about 21 mV (tt) and 29 mV (ss_hot) off at the bottom threshold in the first table. The offset at code 32 is now in the table and applied to every lane.

**The model's slicer table read the first decision after a start.** The first decision after a start from zero trips several mV away from a settled one: at tt it gave a 12.6 mV offset and 3.28 mV a code at the top threshold, where the slicer bench, which reads the second decision, gives 4.6 mV and 2.17 mV a code. The table now reads the second decision.

**The receive path's per-stage noise has no crossing for its latching stages.** The whole receive path's operating point does not converge, even with node sets, and driven stage group by stage group the interpolator's comparator read hundreds of ps, so the model bench first left the receive path's random term out. Most of that figure was ngspice's per-device noise total for OSDI devices, which can read a thousand times the sum of the device's own sources (one input device of the first RC-CR stage read 1.03 V against 1.25 mV from its sources, while the whole analysis totalled 6.3 mV). Each stage now adds its devices' sources, and every analysis must match its printed total within 5 %. The comparator then gives 0.08 ps at tt, because its diode loads outweigh its cross-coupled loads and it has an operating point at its crossing. The mixing stage, two inverters in series with a DC gain of about 200 at balance, still read 9.1 ps, and the slicer clock buffer's aligners have no operating point at their crossing. Both are run with seeded transient noise on their own devices over 100 edges (0.13 and 0.07 ps at tt). On the buffer's input stage, which has an operating point, the transient method gave 0.048 ps against 0.064 and 0.088 ps from `.noise` on its two slews, because the edge passes the stage in about one time constant. The receive term is 0.875 ps at tt and 1.12 ps at ss_hot (schematic, model bench tables), and the model's horizontal margin at tt fell from 0.575 to 0.536 UI with no symbol error.

## Crossed corners

The locked corners pair slow transistors with slow resistors and capacitors at the low supply, and fast transistors with fast passives at the high supply. `make crossed` runs the dac, slicer, driver, clock and model benches once at five crossings of the specification's ranges that the locked corners leave out. It reads `benches/crossed_corners.toml`, which adds these corners to the sign-off configuration, and it is not part of CI. Each run is one bench at one corner with one ngspice thread and single wire loads. Every figure in this section is from the schematic, except the model bench's, which come from the model on block runs at the same corner.

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_fast_rc | ss | 0.665 V | 0 °C | -15 %, -10 % |
| ss_hot_fast_rc | ss | 0.665 V | 110 °C | -15 %, -10 % |
| ff_hot_low | ff | 0.665 V | 110 °C | -15 %, -10 % |
| ff_hot_low_slow_rc | ff | 0.665 V | 110 °C | +15 %, +10 % |
| ff_cold_slow_rc | ff | 0.735 V | 0 °C | +15 %, +10 % |

The first pass, on revision 5810441, met every DAC, driver, slicer trim and model row at all five corners. The slicer offset and quadrature rows printed nothing there, as at the locked corners, because their mismatch runs are not built. The clock bench stopped at ff_hot_low, and at the other four corners it missed `rx_iq_spacing` (at three of them) and `sampling_high_time` (ff_hot_low_slow_rc and ff_cold_slow_rc). The entries below give each failure. The figures of the final pass are in the README.

**The clock bench's trim search stopped short of the nearer code.** At ff_hot_low, seed 7 at the mid-quadrant code read 126.56 ps at trim code 8 and 125.59 ps at code 7, 0.593 ps over 125 ps, where half the mean step was 0.5926 ps. The deck's search, which works on unrounded values, stopped there, while `clock_sampling`, which reads the six printed digits, found the error just over half a step with code 6 not measured and stopped the bench. In the same bench's other seed file code 6 read 124.77 ps, nearer than code 7, so half a mean step does not bound the error when the steps are uneven. The search now stops only at a range end or beside a measured code on the other side of 125 ps, and `clock_sampling` accepts nothing else. The change costs about one trial a seed. `tests/clock/test_sampling.sh` has a case with uneven steps and one that the old rule accepted.

**The slicer clock's nominal high time left its row at fast transistors with slow passives.** The first pass gave 127.08 ps at ff_hot_low_slow_rc and 128.49 ps at ff_cold_slow_rc against 125 ± 2 ps, and the locked corners gave 126.31 to 126.99 ps (CI run of revision 7aee124), so tt was 0.01 ps inside the row. Scratch decks of the sampling path (interpolator code 16, trim code 8, one period timed at 3 ns) show where it comes from. The spine at the buffer's input is high for 122.67 ps at ff_cold_slow_rc and 126.39 ps at ss_hot, so its duty moves by 3.7 ps with the corner. The buffer then adds -0.2 to +2.8 ps to the spine's low time, most at the slow corners, so it takes back only part of that spread. A change of the trim stage's fixed pair moves the high time by about twice as much at ss as at ff, because the steps are larger there, so no single change of it centres every corner. The seeds row, with the trim set per seed, was met at every corner (124.0 to 126.8 ps). Three attempts, each judged on both interpolator codes:

| Attempt | Run | Lowest | Highest |
|---|---|---|---|
| 1. Fixed pair of 8 PMOS and 6 NMOS fins (from 7 and 7) | clock bench at the four locked and five crossed corners | 122.19 ps, ss_hot | 126.67 ps, ff_cold_slow_rc |
| 2. Fixed pair of 8 PMOS and 7 NMOS fins | scratch decks, then the clock bench at the nine corners | 123.47 ps, ss_hot | 127.56 ps, ff_cold_slow_rc |
| 3. Input stage of 3 PMOS and 4 NMOS fins (from 4 and 5), fixed pair 7 and 7 | scratch decks at the nine corners | 122.97 ps, ss_hot | 126.75 ps, ff_cold_slow_rc |

An input stage of 5 and 6 fins gave 126.38 to 130.32 ps in the same scratch decks. Attempt 2 is kept. It brings the locked corners to 123.47 to 125.67 ps, 1.53 ps at most from 125 ps, and meets the row at every crossing but ff_cold_slow_rc, where 127.56 ps stays listed in `signoff/pending`. Centring every corner needs a spine whose duty does not move with the passives, which means reworking the receive path ahead of the buffer. The lane at ss_hot with attempt 2 made no symbol error and gave a 52.14 mV eye (52.12 mV before) and 1.508 ps alternation (1.555 ps before).

**The RC-CR spacing moves further at the crossings.** `rx_iq_spacing` read 58.42 ps at ss_hot_fast_rc, 58.51 ps at ss_cold_fast_rc, 59.24 ps at ff_hot_low and 63.71 ps at ff_hot_low_slow_rc, against 59.93 to 65.40 ps at the locked corners. It follows ωRC, as at the locked corners, and with fast passives that product is lowest. The row was already listed with three attempts, and its entry now gives these figures.

**The CML swing follows the resistor spread at the slow corner.** At ss_hot_fast_rc the clock bench gave a CML swing of 246 mV (300 mV at ss_hot), a converter duty error of 2.86 ps and a nominal quadrature error of 2.66 ps (0.72 ps at ss_hot), which leaves 1.34 ps of the 4 ps row for the mismatch run. The tail current is (vdd - Vgs)/rref, which should make the swing a ratio of resistors. An operating point of the buffer alone at ss_hot (inputs at 0.55 and 0.25 V) shows why it is not: with resistors at -15 % instead of +15 % the reference diode's Vgs rises from 0.420 to 0.447 V and the tail node falls from 0.131 to 0.124 V, and the output swing drops from 0.332 to 0.274 V. This is not mended. The quadrature row stays listed until its mismatch run exists, and this crossing should be run again with it.

## Kit tables and sizer

| What failed | Cause | Fix |
|---|---|---|
| FO4 deck gave the same delay at every fanout | `m=` on an X line is ignored | one inverter of 2h fins stands for h parallel inverters |
| gds was constant over a drain sweep | op values were not in a `save` line | save every `@device[value]` before the sweep |
| FO4 with netlist junction areas was 9.1 ps against the kit's 7.3 ps | kit figure is for devices without junction areas | table both sets, check the bare one against the kit |
| sizer stopped on the half slice with the ss_hot, ss_cold and ff_cold tables | legs rounded to even gave odd LSB legs, which a half slice cannot halve | MSB legs in steps of four fins, predrivers in steps of two |
| CML tail current per fin at a 0.13 V drain read 8.05 uA, 13 % low | linear interpolation between drain curves at 0.05 and 0.20 V across the triode knee | drain curves every 50 mV, which give 9.21 uA |
| clock receiver sized 2 fins high | PMOS gm read at vsg = 0.34 V, the NMOS bias, instead of vdd - 0.34 V | PMOS taken at vdd - V_trip, known-answer case added |
| slicer tail gate driver sized for the tail gate alone | the four reset gates on ckb were left out of C_ckb | reset gates added, known-answer case added |

**The plot interpreter.** The python3 first on PATH is a separate build that does not see Debian's matplotlib, so the plots run under /usr/bin/python3 (`PLOT_PYTHON`).
