Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it at the worst corner and reported only faults they could show. A second reading of the plan and the specification added the cases S1 to S3, found on paper with nothing simulated. After the first transistor lane, its runs were measured and the revised plan was read again, which gave R13 to R22. The trained lane's own runs gave L1 to L4, and its review and a reading of the plan revised after it gave R23 to R45. A later reading of the clock bench's noise method gave C1. The table holds those on the transistors, the model and the books. Those on the training logic (R31 to R36, R42, R43 and R45) enter it with the logic's repairs. Every fix below is in the plan the blocks are built to. The status column says what stands today: *built* means the fix is in the netlists or code, *covered* means the named test or run exists and judges it, and *open* means the part or the run is not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 22 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The receive clock path (7 to 9 gate stages) spreads 21 to 27 ps from ff_cold to ss_hot and RC-CR moves another 10 ps with RC, so at ss_hot the sample lands 20 to 30 ps off the eye centre. A clipped RC-CR input and the two clock lines add lane skew.
     - serious
     - RC-CR fed from the linear amplifier. Shared receive phase trim of at least 70 ps in steps of at most 4 ps, set by a phase sweep in training. Receive spine fed at its middle, lane skew budgeted at ±8 ps.
     - ``prbs_every_corner`` and ``prbs_wire2x`` with the trained phase code, the model at 16 lanes with each lane's skew, and the clock bench's receive delay against phase code at every corner.
     - built: the delay trim was replaced by a 64-code phase interpolator over the whole period (R16), trained by the phase sweep. Open: its largest step is 4.7 to 6.2 ps against 4 ps, and the model does not yet take each lane's skew.
   * - R2
     - Converter offset (5.3 mV sigma at 2 fF per input) moves each edge by 1.3 ps sigma, and ck180 clocked 16 flops while ck90 and ck270 clocked none, giving 4.4 ps at ss_hot with no mismatch.
     - serious
     - 0.30 V per side at the far end with loads of at most 60 Ω and a 50 ps edge, up to 4 fF per converter input, equal loads on the four phases with dummies, and the divider and logic clock behind their own buffer.
     - ``quadrature_error`` and ``quadrature_error_wire2x`` over 24 seeds, and the clock bench's nominal figure.
     - built (blocks, nominal figure 0.37 to 0.94 ps), open (24-seed run)
   * - R3
     - A rising-edge-only quadrature figure reads 0 ps while a chain whose fall is 2.5 ps late shifts a slot boundary.
     - serious
     - The figure is the largest deviation from 125 ps between consecutive slot boundaries, each boundary timed by either edge that sets it, worst pairing.
     - Known-answer test of the quadrature code with a falling edge planted 3 ps late, and the clock bench.
     - covered
   * - R4
     - A 9-bit tap selector of 1 mV steps needs 1,022 switches, so 150 transistors reach only 64 taps.
     - serious
     - Two-step string: a 5-bit coarse pair of trees and a 4-bit fine sub-string, about 200 transistors per output, and a lane of about 2,100 transistors.
     - ``dac_step_max``, ``dac_step_min`` and ``dac_range`` at every corner, and the lane bench's CPU time.
     - superseded by R18: the two-step string was replaced by an R-2R ladder of 36 transistors an output, and the three DAC rows are met at every corner.
   * - R5
     - The divide-by-two toggled on the edge on which one slicer group decides, whose decision takes 25 to 44 ps, so the three bits of one symbol could come from different symbols.
     - serious
     - Each group's retimer edge comes 125 ps after that group's decision, and the slicer resolves 2 mV within 90 ps at ss_cold.
     - ``prbs_typical`` and ``prbs_every_corner``, and the slicer's block bench printing decision time at 2 mV (83.5 ps at ss_cold).
     - built, covered
   * - R6
     - Idle stopped the mux clocks, so the word clock divided from ck0 stopped and a later write of mode PAM4 was never clocked in. Idle with a trained post tap held the pad at 66 mV and drew 2.4 mA.
     - serious
     - Idle holds the driver at level 0 with the post tap off, and every clock keeps running.
     - Logic bench case idle, PAM4, idle, NRZ, PAM4 with training completing each time, and the Icarus reset test.
     - built (logic), covered by the logic bench case idle, PAM4, idle, NRZ, PAM4 and by the Icarus reset test.
   * - R7
     - The level loop stopped at the first code that read 0.95, and a true 0.946 reads 0.951 through 1 mV steps. Offsets between slicers added up to 0.17.
     - serious
     - One slicer reads all four levels, every level-trim code is tried, the best is kept, 0.97 measured is required, and a lane that misses is flagged.
     - ``level_mismatch`` and ``level_mismatch_wire2x`` with codes from the model's loop, and a logic bench case with levels on a quantisation boundary.
     - built (level trim, logic), covered by the logic bench case with levels on a quantisation boundary. Open: the driver bench's trimmed rlm at every corner, see ``signoff/pending``.
   * - R8
     - With 3 % crosstalk the slow-corner eye closed to 9 mV against 25.
     - serious
     - Far-end crosstalk under 1 % per neighbour, an explicit eye budget of 35 mV at ss, and the post tap chosen by the model's eye.
     - The channel test printing loss and far-end crosstalk, ``eye_height`` and ``eye_height_wire2x``.
     - built (channel), covered (channel test, lane rows)
   * - R9
     - Doubled wire loads at all four corners and a 120 CPU-minute flow put CI at 70 to 80 minutes.
     - serious
     - Doubled wire loads only at the two slow corners, pulse responses by superposition, faults aimed at short benches, and the flow held near 10 minutes.
     - ``.ci/run`` printing each stage's time, recorded in the README's results.
     - built (stage times and total CPU printed by ``.ci/run``). Open: the whole of CI is over the 200 CPU-minutes aimed for, see the README.
   * - R10
     - Moving a whole unit from main to post changed one plane's weight by two units, so the level-mismatch ratio fell to 0.875 to 0.90 before trim, and single-unit codes gave 0.64 dB steps.
     - serious
     - Every slice carries a 2/3-unit MSB leg and a 1/3-unit LSB leg, codes 0 to 8 move whole slices and 9 to 12 half slices, and the register clamps codes above 12.
     - ``deemphasis_range``, ``deemphasis_step``, ``deemphasis_monotonic`` and ``driver_segments`` over every legal code, and ``level_mismatch`` at every code.
     - built (driver), covered (driver bench)
   * - R11
     - A drain-side trim scales with the pair's I/gm, so a trim sized at the bottom threshold gives only ±15 mV at the top one.
     - minor
     - The trim range is sized at the top threshold and no fixed step is budgeted.
     - The slicer bench at the top and bottom thresholds over 24 seeds.
     - built (slicer), open (24-seed bench)
   * - R12
     - Odd slicers sample on the falling clock edge, so duty-cycle error of the receive clock moves half the samples.
     - minor
     - Complementary slicer clocks from the slicer clock buffer, and the model takes the measured duty error.
     - The clock bench printing the receive clock's duty error, and the lane rows.
     - built (complementary slicer clocks). Open: the model takes the assumed deterministic jitter, not the measured duty error.
   * - S1
     - The four retimed streams of one threshold change 125 ps apart and all four are valid together for only 125 ps, less flip-flop delay and setup. The logic takes them on one 2 GHz edge whose insertion delay nothing aligns, so between ff and ss a symbol can come from the neighbouring nibble. Neither the transistor lane nor slack would show it.
     - serious
     - A second flip-flop per stream, all clocked by the rise of rck0, so the twelve bits change together, and rx_bits constrained in the flow from that edge.
     - The logic's flow constraints and the logic bench, once built.
     - built (logic: a second flip-flop per stream on the rise of rck0), covered by the logic bench. Open: the flow constraints, with the flow.
   * - S2
     - Each lane's divide-by-two has no reset, so rck0 starts in either phase and a lane that starts opposite reads s2 s3 s0 s1. That is a permutation, which the checker's alignment cannot undo.
     - serious
     - rck1 is derived from rck0 through a latch so their order is fixed, and each lane's receive registers and 4:16 stage are clocked from that lane's own rck0.
     - The slicer clock buffer's block bench from both divider start states (rck1 rises 117 ps after rck0 from either state at tt), and the logic bench, once built.
     - built (latch order, and each lane's receive registers on its own rck0), covered by the slicer clock buffer's block bench and the logic bench.
   * - S3
     - The trim of the sweeping slicer is valid near one threshold only. Trimmed at the top threshold, a 24 mV raw offset is over-corrected by about 12 mV at the lowest levels, so the levels and the bottom threshold are placed 12 mV wrong.
     - serious
     - The sweeping slicer is recalibrated near each level before that level is measured, and the model's trim step depends on the input level, from the slicer bench's top and bottom results.
     - The slicer bench at top and bottom thresholds, the logic bench and the model, once built.
     - built (logic recalibrates the sweeping slicer at a first reading of each level, model trim step linear between the bottom and top thresholds), covered by the logic bench. Open: the slicer bench.
   * - R13
     - The lane deck cost 56 to 63 CPU seconds a simulated nanosecond at tt with 3,314 transistors, so 254 symbols did not fit in CI.
     - serious
     - The DAC as R-2R ladders (108 transistors against 693), the lane's data driver merged by code and the forwarded-clock driver merged into one instance (146 transistors against 572), the retimers' kit flip-flops replaced by the retimer's own static flip-flops, and a run of 77 words that compares at least 254 symbols.
     - The lane bench printing ``cpu_seconds`` and ``cpu_seconds_per_ns`` at every corner, and CI's recorded time.
     - built. Open: the lane still costs about twice the 30 CPU seconds a nanosecond aimed for, and its start-up is 5 ns against 3, see ``signoff/pending``.
   * - R14
     - The ff_cold lane stopped at 3.95 ns with a time step too small at the bench's clock input.
     - serious
     - Cause: steps of 5 ps across the fastest clock edges together with the kit inverters' gate current at the fast corner, with ``ip`` named only because it is first in ngspice's node list. The lane deck's largest step was 3 ps, which ran the clock tree to its end at every corner, eight start times out of eight; the clock tree's own inverters later cleared 5 ps, and the lane deck now runs at 3.5 ps, which reached its stop time at every corner and with doubled wires (5 ps still stopped the whole lane at ff_cold).
     - ``prbs_every_corner`` and ``prbs_wire2x``, which need the lane to reach its stop time, and the block testbench ``tx_clock_cml_steps.sp``.
     - built, covered
   * - R15
     - The sampling clock alternated period by period by up to ±30.7 ps at ss_hot, because mux4 merged its slots in a four-high NAND stack, so slots 1 and 3 saw other inner nodes than 0 and 2.
     - serious
     - Every slot drives the mux output through its own clocked inverter, and every input passes three equal latches.
     - ``sampling_clock_alternation`` (lane, at most 2 ps) and the clock bench's ``mux_alternation_ps`` and replica spacing rows.
     - built, covered. Open: the replica spacing over 24 mismatch seeds, and the mux's rise-against-fall skew at the slow corners.
   * - R16
     - The receive trim could not reach the eye centre at every corner, because the path's delay moves by more than a UI.
     - serious
     - A phase interpolator on i, q and their complements over the whole 250 ps period in 64 codes, driving the spine.
     - The clock bench's ``rx_phase_range``, ``rx_phase_step``, ``rx_phase_monotonic`` and ``rx_spine_edge`` rows.
     - built. Open: step and spine edge, see ``signoff/pending``.
   * - R17
     - 47 device sizes differed from the sizer.
     - serious
     - The sizer's equations and targets carry the corrections that simulation showed.
     - The size check in ``make test``.
     - open, see ``signoff/pending``
   * - R18
     - A 9-bit R-2R ladder steps by VDD/512, 1.44 mV at ff_cold against the 1.5 mV limit.
     - serious
     - Each output is loaded with 512/188 R to ground for steps of VDD/700, and the switches are compensated in the arms.
     - ``dac_step_max``, ``dac_step_min`` and ``dac_range`` at every corner.
     - built, covered (0.86 to 1.17 mV steps, 485 to 537 mV span)
   * - R19
     - Trim residuals of up to half a step make the level spacing read up to 4.6 mV off, and a slicer trimmed at the top level keeps most of its offset at the bottom threshold.
     - serious
     - Read each level's offset more finely than a trim step, and calibrate all six slicers again at their final thresholds.
     - Logic bench cases with a 3 sigma offset on the sweeping slicer and residuals at the half-step extremes, ``level_mismatch`` and ``slicer_offset``.
     - built (recalibration at the final thresholds, a two-trim interpolation of each level), covered by the logic bench. Open: a noiseless slicer still reads a level only to half a trim step, because the calibration switch has no second reference.
   * - R20
     - The trained phase drifts by about 39 ps from 0 to 110 °C at the slow process.
     - serious
     - The model runs a code trained at ss_cold on ss_hot's receive delay and the reverse, and the logic retrains the phase on a register write with every clock running.
     - The model's ``--other-rx-delay`` run and the logic bench's phase retrain case.
     - built (logic, model option), covered by the logic bench. Open: the cross-corner run in a bench and the datasheet's rule.
   * - R21
     - A full-period sweep finds two passing windows half the codes apart, and their average can land on a crossing.
     - serious
     - The sweep centres the longest circular run of passing codes.
     - The logic bench case whose window wraps past the last code.
     - built, covered
   * - R22
     - The plotting library was imported but never installed, and the eye plot used a hand-made raster.
     - minor
     - Install the plotting library and draw every plot with it.
     - ``.ci/run`` on a fresh machine drawing the plots.
     - built: matplotlib and numpy come from Debian's packages, and ``make plots``, which CI runs after the sign-off, draws the eye and the channel loss
   * - R23
     - The mux's merge node kept charge from earlier symbols. Each slot drove it through a 3-high clocked stack whose inner nodes floated for four symbols and shared charge with it when the slot reopened, so each output edge moved with the data by 7.3 ps rms at ss_hot and 4.2 ps at tt, and the replica's high time with 1010 was 119 ps.
     - serious
     - Slot pulses decoded locally from each slot's two phases, at most two devices (pulse and data) or a static gate into the merge node, every node driven in every slot, at most 80 transistors, one replica mux for both driver planes through its fin count.
     - The clock bench's ``mux_edge_jitter_ps`` (at most 2 ps rms) and ``mux_high_time_ps`` (122 to 128 ps) as own rows at every corner, ``prbs_every_corner`` and ``model_agreement``.
     - built, covered by the clock bench at every corner (0.04 to 0.54 ps rms and 124.2 to 125.0 ps in block runs of the clock bench's decks). The replica's period alternation from the stored slot gates is removed by 2-fin pass gates and a capacitor on r3 (0.006 to 0.037 ps in block runs)
   * - R24
     - One device set the sampling clock's duty. Each mixing node was compared through its own AC-coupled inverter against a bias copy with 44 mV of swing, and a 1 sigma threshold shift of one 16-fin device moved the slicer clock's high time from 120.8 to 131.9 ps.
     - serious
     - Differential mixing nodes with a pole of about 40 to 66 ps set mainly by R and C, and a DC-coupled differential comparator of mixp against mixn.
     - The clock bench's ``sampling_high_time_ps`` (125 ± 2 ps) and ``sampling_high_time_worst_ps`` over 24 seeds of the comparator and the slicer clock buffer (125 ± 4 ps), as own rows.
     - built, covered by the clock bench (126.69 and 125.56 ps at tt, 125.78 and 123.94 ps at ss_hot in runs of the sampling part)
   * - R25
     - 64 even codes average 3.906 ps a step, and the CR resistor returned to a 200 fF bias node put i and q 60.3 to 61.6 ps apart, so the quadrant ends compressed and the largest step was 4.9 to 6.2 ps.
     - serious
     - Both RC-CR branches returned to nodes of low impedance, and 128 codes with shaped weights.
     - The clock bench's ``rx_iq_spacing_ps``, ``rx_phase_step`` and ``rx_phase_monotonic`` at every corner.
     - built: 128 codes with shaped weights meet the step and monotonic rows at every corner in the receive sweep. Open: ``rx_iq_spacing`` is met at tt only, see ``signoff/pending``
   * - R26
     - The mixing node's low pass fed a high pass into the comparator, so a drift of the arms' mean stopped the comparator: at ss_hot with doubled wires the receive clock stalled from 2.6 to 4.9 ns and 39 of 264 symbols erred.
     - serious
     - The DC-coupled mixer of R24, and a reset of the mixing nodes at start-up and at a code change.
     - ``prbs_wire2x``, and ``lane.compare_from_ns`` at most 3 ns as an own row.
     - built: the receive path settles within 1 ps by 1.55 to 1.6 ns without initial conditions in block runs, and ``prbs_wire2x`` is met (0 errors at both slow corners). ``lane_start`` reads 2.510 to 2.615 ns with the lane's settle time at 2.5 ns (CI run of revision 7aee124)
   * - R27
     - The slicer clock buffer had equal PMOS and NMOS fins, so its rises were slower than its falls, the clock's duty error was -7.2 ps at tt and -13.5 ps at ss_hot, and the odd slicers sampled 12 ps early at ss_hot.
     - serious
     - Equal rise and fall at the spine's slew, drivers sized for their pins, and a receive duty trim.
     - The high-time rows of R24 and ``prbs_every_corner``.
     - built, covered by the high-time rows of R24. Open: training does not set the duty trim yet (``rx_duty_training``)
   * - R28
     - The slicer trim reversed at its middle code: at the bottom threshold code 32 tripped 9 to 9.5 mV below code 31.
     - serious
     - A trim that is monotonic by construction, with its decode in the register.
     - The slicer bench's ``slicer_trim_reversals`` at 0 as an own row at every corner, and ``slicer_offset``.
     - built, covered by the slicer bench (no reversal at any corner). Open: ``slicer_offset``, whose 24-seed run is not built
   * - R29
     - The model typed in its jitter (0.5 ps rms and 2 ps), dropped the slicer's systematic offset and took its pulses from kit buffers, so its eye read 40 % above the transistors' at ss_hot and training on it put the top threshold 8 mV off the transistor eye centre.
     - serious
     - Every figure from block runs at the same corner: per-stage jitter of both clock paths with the measured deterministic terms, trip points against code, pulses through mux4, and a model that refuses tables without measured jitter.
     - ``model_agreement`` at every corner and with doubled wires, and a model test of the refusal.
     - built: measured slicer offsets at code 32, slicer clock duty error and period jitter, per-stage random terms of both clock paths in the model bench, a refusal test, and pulse tables made of the rising and falling edge responses of the lane's own mux4 on its clock tree. ``model_agreement`` reads 4.90 to 10.26 % in the CI run of revision 7aee124
   * - R30
     - The lane deck held 2,468 transistors and ran 50 to 71 CPU seconds a simulated ns at a 3 ps largest step, so CI took 62.6 minutes and 353 CPU-minutes on 8 cores.
     - serious
     - The cuts of R23 and R28, input pairs as the other lanes' converter loads, lighter retimers, and two-device inverters in the clock tree.
     - ``lane.cpu_seconds_per_ns`` at most 25 as an own row, and CI's recorded time.
     - built (1,594 transistors against 2,468, met by ``lane_transistors``). ``lane_cpu`` 14.6 to 17.8 s/ns in the CI run of revision 7aee124, met on that host and missed on slower hosts (30.4 to 38.2 in the run of revision 0fd6371, 27.9 to 33.9 in that of revision b3c3a14, 30.3 to 34.4 in that of revision ef54061). The deck now runs breakpoint-free B sources, a 3.5 ps largest step (5 ps stopped ff_cold) and reltol=4e-3 over 70 words, 37 % fewer Newton iterations at tt, and read 11.8 to 13.5 s/ns in the clean-clone CI run of revision e22485b on the development host (1,320 s, 146.9 CPU-minutes), where the earlier deck read 15.5 to 18.1 in lane bench runs at tt, ss_cold and ff_cold; it has not yet been run on the slower host
   * - R37
     - The CML tail sits in triode, so its current follows the input common mode, and the swing at ss_hot sits on the 0.30 V limit.
     - minor
     - A replica-biased tail with drain headroom, when the buffer is next changed.
     - The clock bench's ``cml_swing_mv`` at every corner.
     - open: the buffer has not been changed, and ``cml_swing_mv`` is printed at every corner with no row of its own.
   * - R38
     - The books disagreed with the runs: the README's text gave an earlier attempt's figures, the driver bench exited 0 when a simulation failed, review statuses and pending reasons were stale, and environment settings could change a sign-off figure.
     - minor
     - The README's text matched to its table, the driver bench failing on a failed simulation, the benches refusing figure-changing settings under sign-off, and the lists brought up to date.
     - The driver bench's and the benches' refusal tests, and the next review's reading.
     - built: the driver bench fails on a failed simulation, the benches refuse figure-changing settings under sign-off (tested), the model library carries no test hooks, CI draws the plots, and the lists were brought up to the runs of this revision
   * - R39
     - The plan's CI table summed to 254 CPU-minutes before the build and the faults, and its 25 CPU s/ns at 1,800 transistors did not follow from the measured 20 to 29 ms a transistor a simulated ns.
     - serious
     - The lane at most 1,600 transistors with the larger step that the clock tree's own inverters allow, the flow within 20 CPU-minutes, faults aimed at short benches, a table of 294 CPU-minutes, and the 30 minutes kept as an open budget.
     - ``lane.cpu_seconds_per_ns`` as an own row and CI's recorded time.
     - built as far as the parts now built: ``lane_cpu`` is met on the host of the CI run of revision 7aee124 (1,456 s, 143.1 CPU-minutes) and was missed on the slower host of the CI run of revision ef54061 (2,791 s, 304.0 CPU-minutes, over the 45 minutes and 300 CPU-minutes allowed), for which the lane deck was made cheaper (R30); the 30 minutes stay an open budget, ``ci_cpu_total`` in ``signoff/pending``
   * - R40
     - The model took other benches' results (the slicer bench's offsets, the clock bench's jitter), but benches share no results.
     - serious
     - The lane bench's model takes nominal figures only, and the model bench makes its own noise runs and a seeded slicer run.
     - ``model_agreement``, and the model bench's CPU time recorded.
     - built: the lane bench's model takes nominal figures, and the model bench makes its own slicer seeds and transmit noise runs
   * - R41
     - Neither interpolator option met 4 ps: a single-pole model gave 6.7, 4.8 and 3.8 ps with 128 even codes at a pole of 30, 45 and 60 ps.
     - serious
     - 128 codes with weights shaped at the middle of the pole's spread, the pole set mainly by R and C and held to about 40 to 66 ps.
     - ``rx_phase_step`` and ``rx_phase_monotonic`` at every corner.
     - built, covered by ``rx_phase_step`` and ``rx_phase_monotonic`` (3.07 to 3.41 ps, no reversal, in the receive sweep at every corner)
   * - R44
     - At mid-quadrant codes a mV of comparator offset moves the high time by about 0.4 ps, so a 16-fin pair gives a worst seed of 8 to 10 ps against ±4 ps.
     - minor
     - A receive duty trim set by training from the even and odd eye centres after every change of phase code (the clock bench sets it per seed by the same rule until training does).
     - ``sampling_high_time_worst_ps`` over 24 seeds, and a logic bench case of a phase retrain.
     - built in the clock bench, which sets the trim per seed. Open: the training step and its logic bench case (``rx_duty_training``)
   * - L1
     - Training placed each threshold midway between the levels read while the transmitter held them. With the post tap on these are the DC levels, so the outer thresholds sat 12 to 17 mV from the PRBS eye centres, and the trained lane made 10 to 54 symbol errors in 265.
     - serious
     - After the first phase sweep, each threshold is stepped over 64 codes with PRBS running and moved to the middle of its lane's longest error-free run, and the phase is swept again.
     - The logic bench's check of every lane's thresholds against the PRBS eye centres at the trained phase, and the lane rows ``prbs_typical`` and ``prbs_every_corner``.
     - built, covered by the logic bench (1.7 to 3.7 mV from the eye centres)
   * - L2
     - One replica mux drove both planes of the forwarded-clock driver, twice a data mux's load, so the forwarded clock left 15 to 18 ps later than the data and the trained phase sampled 20 to 27 ps late.
     - serious
     - A replica mux on each plane of the forwarded-clock driver.
     - The clock bench's ``replica_launch_rise_ps`` and ``replica_launch_fall_ps`` (information) and the lane rows.
     - built, covered by the clock bench at every corner (about -0.5 ps at tt and ss_hot)
   * - L3
     - The mux's merge node rises more slowly than it falls, so the output's high time with 1010 was 127.6 to 157.0 ps against 125 ps over the corners, which closed the middle eye at ss_hot and showed as duty error of the forwarded clock.
     - serious
     - A skewed output taper whose first inverter trips well below mid-supply.
     - The clock bench's ``replica_mux_high_ps`` and ``data_mux_high_ps`` (information), and the lane's eye rows at the slow corners.
     - superseded by R23: the mux4 of pulse-decoded slots holds 124.4 to 125.0 ps, judged by ``mux_high_time``
   * - L4
     - With PRBS data the mux's merge node does not settle within a slot, and the inner nodes of a slot's stack share charge with it, so each data edge moved with the data before it by 10.5 ps rms at ss_hot. The lane's eye at ss_hot was 29.4 mV where the model, whose pulse tables are driven by kit buffers, gave 52.7 mV.
     - serious
     - 6-fin slot stacks, and clock chains resized for their pin charge.
     - The lane's eye rows at the slow corners and ``model_agreement``.
     - superseded by R23: the worst slot's edge jitter is 0.04 to 0.54 ps rms, judged by ``mux_edge_jitter``
   * - C1
     - The noise run held the converter's first inverters 0.23 V above their crossing, so rj_ps read 0.242 ps at ss_hot against 0.350 ps held there.
     - minor
     - Stages held at their crossings, 4-fin first inverters.
     - ``noise_hold_offset``, ``random_jitter``
     - built, covered
   * - X1
     - At the crossed corner ff_hot_low the sampling clock's trim search stopped 0.593 ps from 125 ps, over half its mean step of 0.5926 ps by rounding, and the clock bench stopped. With uneven steps the next code read 124.77 ps, nearer than the one kept.
     - minor
     - The search stops only at a range end or beside a measured code on the other side of 125 ps, and the judge accepts nothing else.
     - ``sampling_high_time_seeds`` at every corner, ``tests/clock/test_sampling.sh`` (uneven steps, and a stop within half a step), and ``make crossed``.
     - built, covered
   * - X2
     - With fast transistors and slow passives the slicer clock's nominal high time was 127.08 ps (ff_hot_low_slow_rc) and 128.49 ps (ff_cold_slow_rc) against 125 ± 2 ps, and tt was 0.01 ps inside the row, because the spine's duty moves by 3.7 ps with the corner.
     - minor
     - A fixed trim pair of 8 PMOS and 7 NMOS fins centres the locked corners within 1.53 ps. The duty trim is meant to be set per lane by training, which does not set it yet (``rx_duty_training``). The clock bench sets it per seed by the same rule, and the seeds row is met at every crossing.
     - ``sampling_high_time`` at every corner, and ``make crossed``.
     - open at ff_cold_slow_rc (127.56 ps), listed as ``crossed_sampling_high_time``
   * - X3
     - With fast passives the RC-CR spacing reads 58.42 ps at ss_hot_fast_rc, further from 62.5 ps than at any locked corner.
     - minor
     - None yet. The spacing follows ωRC through the limiters' delay.
     - ``rx_iq_spacing`` and ``make crossed``.
     - open, listed under ``rx_iq_spacing``
   * - X4
     - At ss_hot with resistors at -15 % the CML swing falls to 246 mV, because the tail current does not follow the resistors (the reference diode's Vgs rises from 0.420 to 0.447 V and the tail node falls from 0.131 to 0.124 V at DC), so the converter duty error reaches 2.86 ps and the nominal quadrature error 2.66 ps of the 4 ps row.
     - minor
     - None yet. The mismatch run must show the margin left at this crossing.
     - ``quadrature_error`` (not built) and ``make crossed``.
     - open, listed under ``quadrature_error``
