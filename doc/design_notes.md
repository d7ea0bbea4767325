# Design notes

Every design failure met while the lane was built is kept here with its cause and its fix, block by block. An entry that is still open says so. Pins, sizing and measured figures of each block are in its own document under doc/blocks/.

## Transmit clock path

**Far-end edge over 50 ps.** With a 50 ohm load the far-end edge was 65 ps at tt. The line with its 16 tap loads gives 36 ps from an ideal 1 ohm driver at tt and about 45 ps at the slow corners, where R and C both grow. Lowering the load to 30 ohm (tail raised to 12 mA) brought tt to 57 ps, and a two-stage buffer (pre-amplifier into a 35 ohm output stage) gave 55 ps for more current. The edge still misses 50 ps at tt, ss_hot and ss_cold, and this is open.

Edge emphasis was tried in a scratch copy of the buffer, with the line's taps as 4 fF capacitors. A second pair with a 4 mA tail takes the input through 80 fF and 310 ohm to the input common mode (a 25 ps high-pass that tracks the line's RC over corners). It gave 47 ps at tt and 55 ps at ss_hot, against 56 ps and 67 ps without it. Its steady current lowers the output common mode by 60 mV, which moves the converter's bias and its rise-fall alignment, and swing fell to 0.29 V at ss_hot. It was not adopted, and it is the most promising fix once the converter is re-centred for the lower common mode.

**Swing below 0.30 V at ss_hot.** The tail is (vdd - Vgs) / rref, so the lower supply and higher threshold at ss_hot cut the current by more than the resistor spread returns. rref was lowered from 344 to 330 ohm, which gives 0.359 V at tt and 0.300 V at ss_hot.

**Converter rise against fall.** The first converter had outp rising 2.3 ps before outn fell, and the chain added about 0.7 ps, so the nominal quadrature error was 3 ps. The cause is the amplifier's common mode sitting off the first inverter's trip point, and the offset changed sign between corners (-2 to +1 ps). Cross-coupled keepers as strong as the output inverters now make outp and outn cross together. With the 24 fF pin estimate the chain's second stage needed one extra PMOS fin to align its rise with its fall, and the nominal error was 0.3 to 0.8 ps at every corner. After the chain was resized for the real mux4 pins, equal fins gave the best alignment (0.09 ps of duty error at tt, against 0.47 ps with one extra fin and 0.96 ps with two).

**Chain noise counted twice.** Holding the whole chain at the point where its output is at vdd/2 also puts the first inverter at its trip point, so the first stage's noise came through the second stage's gain (43 mV, about 1.6 ps). The chain is now two stages, each held at its own trip point in its own copy, and each counts only its own devices.

**ngspice traps met here.** A `.meas` inside `.control` cannot use `{vdd/2}`, so the decks pass vdd in through `.csparam`. `.meas` does not take `v(a,b)`, so differential signals are `let` vectors. ngspice writes notes to stderr while printing to stdout, which split values in a shared log, so the testbench keeps the two apart.

**Chains sized for a 6 fF pin.** The chains were first sized for 24 fF a phase, the estimate used before mux4 existed, and gave an 11.5 ps edge on the real pins, which draw 4.5 to 4.9 fF a phase. The second stage went from 28 and 29 fins to 13 and 13.

**Noise operating point with mux4 on the pins.** With four mux4 blocks on a chain held at mid-rail, every clock pin of those latches sat at vdd/2, and the operating point failed through gmin and source stepping and ran for over 10 minutes. The noise deck now loads the chain copies with a capacitor equal to the pins' measured charge per volt, and the transient decks keep the real mux4 blocks.

## Transmit data path

**An X-line multiplier did not multiply the transistors.** The first driver put the 38 main slices in one instance with m=38. The levels came out at 0, 48, 99 and 154 mV with slow two-step edges. ngspice 45 multiplies resistors and capacitors inside a subcircuit by m but ignores m for OSDI devices (one BSIM-CMG device in a subcircuit with m=4 drew the current of one). The fix is the count parameter, which scales fins, junction areas, resistors and wire loads explicitly. Any block that relies on m for transistors has the same fault.

**The kit buffer stalled the transient.** A BUFx2_ASAP7_75t_L holding its output low needs about 20 s of CPU for 200 ps, because its extracted network of sub-ohm resistors and attofarad capacitors cannot meet the default abstol of 1 pA. With `.options abstol=1e-11` the same run takes 0.07 s. Every deck that uses kit cells should set it.

**Dynamic latches leak.** PMOS off current at ss_hot is 3.6 nA per fin, which discharges a 1 fF node by about 0.9 V in the 250 ps hold. The mux latches are static for this reason.

**Gate-only dummy transistors made the operating point fail.** Dummy clock loads made as MOS capacitors (drain, source and bulk on one rail) gave singular-matrix warnings and gmin stepping failures. They were replaced by idle inverters.

**The first clock dummies were too heavy.** Idle inverters of 10 fins loaded ck90 and ck270 with 1.61 fF against 1.12 fF on ck0, because of their Miller charge. At 6 fins the four phases lie within 1.04 to 1.27 fF.

**The first driver bench pattern was too long.** Runs of four symbols needed 16 s of CPU per post code at tt. Runs of two symbols give the same transition and steady samples with a one-symbol post tap.

**The post tap arrived late.** With 1-fin tri-state inverters in the post path, the post edge came 14 ps (tt) to 29 ps (ss_hot, wires 2x) after its slot boundary. The transition symbol grew and the steady symbol shrank, which cut the largest de-emphasis at ss_hot with doubled wires to 3.97 dB. At 3 fins the spacing from the main edge to the post edge is 125.9 ps at tt and 128.3 ps at ss_hot with doubled wires, and the largest de-emphasis is 4.66 dB or more at every corner.

## Package channel

**Far-end crosstalk stayed near 0.85 % at the first coupling values.** With kL = 0.040 the crosstalk could not be brought under about 0.85 % for any kC, and it grew again on either side of kC = 0.036. The skin-effect and dielectric networks are not coupled, so the even and odd modes lose and disperse differently, and a residual doublet stays even when kC equals kL. Both couplings were lowered to kL = 0.025 and kC = 0.0225 (wider spacing), which gives 0.53 % for a step and 0.71 % for random PAM4.

**The transient at a 0.25 ps step took about 2 minutes.** Three instances over 8.2 ns at 0.25 ps were slow for a unit test. The check now runs at a 1 ps step, the lane bench step, and the pulse still matches the inverse FFT within 0.15 % of the peak.

## Receive clock path

**Operating point of the AC-coupled path.** The first receive delay runs failed with "timestep too small" and NaN node voltages. The receiver, the RC-CR branches and every inverter after them sit at their trip points at DC, so the chain of eight or more gain stages is singular to the solver. The decks now hold the first limiter of each RC-CR output low during the operating point with `.ic`.

**Floating switched loads.** The first phase trim left each load's gate floating while its switch was off, and the operating point failed with singular-matrix warnings on the load devices. Each unit now has a 1-fin NMOS that grounds it while its bit is off, and its load is a dummy inverter gate instead of a MOS capacitor with source, drain and bulk tied.

**Uneven trim steps from wire loads.** With binary-weighted devices (one net per bit), the 0.15 fF wire load on each bit's net made bit 0 worth 1.26 units, so the step from code 15 to 16 was 0 ps at tt. Each unit now has its own nets, so each unit carries the same wire load.

**Rise and fall weight of a unit.** With equal PMOS and NMOS fins, a unit on a stage with a rising output weighed about 30 % more than one on a falling stage at ss_hot, so odd and even steps alternated between 3.8 ps and 2.1 ps. The stage PMOS is now 10 fins against 8, and bits 1 to 4 split their units equally between rising and falling stages.

**Sampling phase.** With four trim stages and `i` into the trim, the code-15 delay at tt was 343 ps, which is 93 ps modulo 125 ps against the 62.5 ps aimed for. The trim now has six stages and takes `q`, which gives 408 ps at code 15 (33 ps modulo 125 ps). The aim of 62.5 ps is met at code 24 at tt.

**Corner spread of the trim (open).** The trim's delay scales with the drive strength of its stages, and its range grows 1.66 times from ff_cold (76.2 ps) to ss_hot (126.2 ps). With 31 steps, a range of at least 70 ps at ff_cold and steps of at most 4 ps at ss_hot allow a spread of no more than 1.77 divided by the ratio of the largest to the average step (1.10 at ss_hot). The largest step is 4.48 ps at ss_hot, so the limit is missed. A smaller unit cannot fix it, because ff_cold has only 6 ps of range to spare. Smaller transmission gates, which shield more of the unit at the slow corners, did not narrow the spread (1.57 against 1.58 in a four-stage version). The likely fix is a trim whose step is a fraction of the quadrature spacing, which does not scale with device speed, for example a phase interpolator between `i` and `q`.

**Sampling phase over corners (open).** The path's delay at code 0 moves from 311 ps at ff_cold to 455 ps at ss_hot, much more than the ±20 ps that the Gorva architecture (Signalling) allows for, because the trim base, the spine driver, the limiters and the slicer clock buffer add up to many gate delays. The target is reached at codes 1, 24, 27 and 0 at ff_cold, tt, ss_hot and ss_cold, so ff_cold and ss_cold have almost no room for lane skew. A fixed change of the path delay only trades margin between corners. Estimated from the windows measured with the 3 fF slicer pins, about 13 ps less delay at tt would leave ff_cold, tt and ss_cold about 13 ps from the ends of their ranges, but ss_hot only about 3 ps.

**Edge chain past one period.** At ss_hot the trim and spine delay exceeds 250 ps from code 25 upward, and the deck's edge chain found the spine edge one clock period early, so the reported range was negative. The deck now unwraps each code's delay against the previous code.

## Threshold DAC and slicers

**A capacitive offset trim was not monotonic.** Binary-weighted capacitors switched onto the drain nodes need a least significant capacitor of about 0.08 fF, but every switched node carries its own 0.15 fF wire load, so the effective weights followed the number of set bits rather than the code. The trim now steers current instead, and its branch nodes are driven hard from the tail.

**Trim devices on the pair's ref gate gave a 31 mV offset.** Their gate capacitance made the kickback on the ref side five times that on the input side. The trim devices now have their own gate node `gtrim` with 100 fF, fed from `ref` through a 1-fin gate. A `gtrim` without the capacitor followed the tail and cut the trim current off.

**Stacked trim branches behind a steering node gave a 14 mV step at the 31 to 32 carry.** The small branches charged their internal nodes and wire loads more slowly than the 32-fin branch. The switch now sits at the tail end of each branch, and only the half-fin unit is stacked.

**A 100 fF DAC output could not hold the threshold.** One slicer moved `ref` by about 8 mV a decision, and the decision with 2 mV of input stayed low after the first cycles. The DAC output capacitor is 1 pF, which costs the 2 µs settling noted above.

**The slicer bench operating point fails at ss_cold** (timestep too small, trouble with node `clk`, after gmin and source stepping). The slicer decks start from `.ic` on `ref`, `gref`, `gtrim`, `q` and `qb` with `uic`, and they measure from the third clock cycle on.

**The kit flip-flop as a bench load stalled the transient.** With `DFFHQNx1_ASAP7_75t_L` (devices renamed to N, widths dropped) on `q`, a 200 ps run took 300 s with 26 Newton iterations per time point. Without it the same run took 0.2 s. The lane bench will meet this when it loads the slicers with `rx_retimer`.

**Every DAC operating point needed dynamic gmin stepping.** A DC sweep over the code, or `alter` and `op` from the previous point, took about 4 s a point with 693 MOS, so the bench would have run for 35 CPU-minutes. Newton converged directly only when the bit complements inside the block started near their final levels (ideal complements, or nodesets). The options gmin, rshunt, itl1, itl2, abstol, vntol, klu, gminsteps, srcsteps and optran did not help. The bench now resets before each point with a nodeset on every complement, which takes about 0.2 s a point. Without `destroy all` after each point the kept plots slowed the loop tenfold.

## Whole lane

**The operating point of the whole lane does not converge.** Dynamic gmin stepping, true gmin stepping and source stepping all fail, and the transient op that follows runs for many minutes. The AC-coupled forwarded-clock path sits at its trip points, the slicer latches and the retimer flip-flops have symmetric states, and the DAC has hundreds of switched nodes. The deck now starts from initial conditions (`uic`). The RC-CR first limiters start low as in the receive clock decks, and the DAC outputs and each slicer's `gref` and `gtrim` start at their threshold (written by the bench into `codes.spice`), because the 1 pF DAC outputs settle through the 100 kΩ fine string far more slowly than the run.

**Kit buffers on the data pins stalled the transient.** With the sixteen BUFx2_ASAP7_75t_L cells between the PWL sources and the mux data pins, the whole-lane transient slowed to a crawl between 110 ps and 150 ps and did not reach 150 ps in 150 CPU seconds, with KLU or Sparse and with trapezoidal or Gear integration. The kit cells' extracted networks of sub-ohm resistors and attofarad capacitors cannot meet the default abstol of 1 pA, as the driver bench had found. The deck now sets `.options abstol=1e-11`, and the kit buffers are back on the data pins. A 1 ns trial of the whole lane with them took 88 CPU seconds, against 68 without them.

**The default time step limit doubled the run.** With `.tran 1p` the largest step is 1 ps, and the first nanosecond of the lane took 138 CPU seconds over 1,086 points. A largest step of 5 ps took 68 CPU seconds over 422 points, and 10 ps took 87, because each point then needed more Newton iterations. The deck uses 5 ps.

**An X-line multiplier does not reach the OSDI devices.** The first forwarded-clock driver was one `driver_slice` with `m=48`, which ngspice applies to no OSDI transistor, so it was a single slice. The forwarded clock now uses `tx_driver` from `circuits/tx_lane.sp`, the same driver and pad as the data lane.

**Two drivers on `rck0`.** The 28-word run could not be compared, because `rck0` rose after a rise of `clk` instead of after a fall. `lane.sp` had named the replica's ck0 phase `rck0`, the same as the retimer clock port. The replica phases are now `rep_ck0` to `rep_ck270`. This fix has not been run.

**The whole-lane transient costs far more than one CPU second per bit.** KLU is used because the 18,000-equation matrix made Sparse 1.3 slower still. Matrix load (the BSIM-CMG device evaluation) takes about 80 % of the time.

**The trapezoidal rule stopped at the RC-CR limiter.** A 41 ns tt run with the trapezoidal rule, a largest step of 5 ps and the kit buffers failed at 2.48 ns with a time step too small at the bench clock input `ip`, while the replica's ck0 still clashed with `rck0`. After that clash was mended, the same run failed at 13.2 ns with a time step too small at `xlane.xfwd_quad.q1`, the first limiter of the RC-CR output. The deck now uses Gear integration.

**A lane run long enough for 254 symbols does not fit in CI.** The trapezoidal run above reached 13.2 ns in 20 to 25 CPU-minutes, so the 82-word run that compares 254 symbols costs about 80 CPU-minutes a corner, and six of them side by side would take CI past its time. The sign-off lane runs 32 words (about 60 symbols compared), and `make lane-long` runs 82. This is open: the run length row stays unmet until the lane is faster.

**The lane stops early at ff_cold (open).** The 32-word run at ff_cold, with Gear integration, stopped at 3.95 ns with a time step too small at `ip`, the bench's I input into the CML buffer, as a trapezoidal tt run had at 2.48 ns before the `rck0` clash was mended. The cause is not found yet. A run with `.options itl4=100` stopped at the same time point, and with doubled wires at 1.64 ns at `xlane.xfwd_quad.q2`, so the iteration limit is not the cause.

**Symbol errors with an open eye (open).** The 32-word runs kept the eye open at every corner that finished (45.7 mV at ss_hot, 49.9 mV at ss_cold, 59.0 mV at tt), yet made 2 symbol errors at ss_hot and at ss_cold, 13 at ss_hot with doubled wires and 5 at tt with doubled wires, where tt with normal wires made none. The errors follow the receive timing rather than the voltage margin: the phase code 23 was derived at tt, and the plan's sampling phase needs codes near 27 at ss_hot and 0 at ss_cold. The trained phase code, which the logic and the model will set, is the intended fix.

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
