# Transmit data path

The transmit data path serialises the MSB and LSB planes with four quarter-rate muxes (main and post tap of each plane) into a segmented SST driver of 48 unit-equivalents, which drives the channel through the transmit pad. The blocks are mux4, driver_slice, pad and termination. The level tx_lane in circuits/tx_lane.sp contains two subcircuits: tx_driver (the slices and the transmit pad) and tx_lane (four mux4 and one tx_driver). No kit cell is used inside these blocks. The testbenches use BUFx2_ASAP7_75t_L for the data pins and INVx3_ASAP7_75t_L and INVx8_ASAP7_75t_L for the clock pins.

## mux4

Each slot of mux4 drives the merge node b through a pass gate from a static inverter, and one inverter drives y from b. The pass gate of slot i conducts while phase i and phase i-1 are both high. Its NMOS gate is a 25 % pulse that the block decodes from those two phases with a NAND2 and an inverter, and its PMOS gate is the NAND2 output. Every node between a rail and b is driven at all times, and b sees the same devices in every slot, so an output edge depends only on the two symbols it separates. The block holds 80 transistors.

All four inputs are captured by pass-gate latches that are transparent while ck0 is high, so the capture is on the rise of ck180. A second latch, transparent while ck180 is high, holds each input while ck0 is high. d0 and d1 drive their slot inverters from there. A pass gate that conducts while ck0 is high carries d2 and d3 on to the gates of their slot inverters, where the levels stay until slots 2 and 3 have closed. Every latch is dynamic and holds a level for 250 ps. The latches of d1 and d3 reopen on the edge that closes their slot, and the slot closes about two gate delays later, because its pulse passes a NAND2 and an inverter. Each new level must charge the 48 fins of a slot inverter's gate from a 1-fin or 2-fin device, so it arrives after the slot's pass gate is off. The slot inverters (24 fins) are stronger than their pass gates (14 fins), so the inverter output dips by only about 0.13 V when a pass gate opens.

That dip still drags the inverter's gate through its gate-drain capacitance. A gate driven by a latch inverter is pulled back, but r2 and r3 float while their slots are open. Without a capacitor, r3 held low in the replica moved to -55 mV against -30 mV on s1b at ss_hot, so slot 3 drove b harder and the replica's falls came 0.33 ps earlier from slot 3 than from slot 1. The forwarded clock carried this as a period alternation, which the receive path passed on to the slicer clock. Cst_r3 (3.6 fF × count) makes r3 move about as far as s1b. The pass gates into r2 and r3 have 2 fins, so r3 settles with its capacitor while ck0 is high. Their extra diffusion alone makes r2, held high in the replica, move like s0b, so r2 needs no capacitor. The capacitor is tuned for the replica's levels, r2 high and r3 low. The data muxes see both levels in both slots, and their slot means differ by up to 0.65 ps at ss_hot, which the edge jitter figure does not count.

Data at the mux pins must be stable from 40 ps before to 10 ps after the rise of ck180. Referred to a rise of ck0, the data may change from 240 ps before it to 210 ps after it, so logic launched on the rise of ck0 has up to 210 ps for its insertion delay and clock-to-output time.

The parameter count scales the fins of every device, every wire load and Cst_r3, so that one instance of count 2 is two muxes in parallel. The forwarded clock uses it to drive both planes of tx_clock_driver.

| Pin | Load or timing (tt unless stated) |
|---|---|
| ck0, ck90, ck180, ck270 | 1.44 fF per mux on ck0 and 1.38 fF on ck90 (5.75 fF and 5.51 fF for the four muxes, rises at tt). Two 8-fin NMOS gates on ck90 and ck270 stand in for the latch pass gates on ck0 and ck180, so the lane needs no dummy for the muxes |
| d0 to d3 | one 1-fin pass gate into a 1-fin inverter |
| y | 120 fins (count 1) into one driver input pin of 68 fF, rail to rail |
| y delay | 42 to 43 ps at tt and 58 ps at ss_hot from the opening phase's rise at the mux pins to the output's mid-swing |

Each output edge must move with the data by at most 2 ps rms, and the high time with 1010 must stay within 122 to 128 ps. The output settles within a slot at every corner, which keeps the edge jitter well below the limit, and equal output devices keep the high time near 125 ps. The clock testbench measures both, and the replica's period alternation as mux_alternation_ps (figures defined in the transmit clock document). The table gives block runs of its replica and mux decks on the schematic. The runs with doubled wires are from before Cst_r3 and the 2-fin pass gates.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot, wires 2x | ss_cold, wires 2x |
|---|---|---|---|---|---|---|
| mux_alternation_ps | 0.014 | 0.006 | 0.024 | 0.037 | | |
| mux_edge_jitter_ps | 0.133 | 0.541 | 0.323 | 0.039 | 0.538 | 0.244 |
| mux_high_time_ps | 124.31 | 124.70 | 124.79 | 124.19 | 124.56 | 124.80 |

The post-tap muxes (msbp and lsbp pins of tx_lane) must be fed the nibble one slot later, with the previous word's d3 in slot 0, so that msbp_d0 carries the previous word's msb_d3 and msbp_d1 to msbp_d3 carry msb_d0 to msb_d2. The same holds for the LSB plane.

The forwarded clock's replica mux is not instantiated in tx_lane. The lane level places one instance of count 2 on both planes of tx_clock_driver, on 1010 and the replica phases.

## driver_slice

A slice holds a 2/3-unit MSB leg and a 1/3-unit LSB leg. Each leg is a CMOS inverter with one series resistor, its own predriver inverter, and a select stage that passes the main data through a pass gate while post is low, or the inverse of the post data through a tri-state inverter while post is high. The parameter weight is 1 for a whole slice and 0.5 for a half slice. A second parameter, count, merges identical slices into one instance, because ngspice does not pass an X-line multiplier m to the OSDI transistors (see the failures below). The 38 main slices of tx_driver are one instance with count=38.

| Post code | Slices carrying the post tap | Unit-equivalents on the post tap |
|---|---|---|
| 0 to 8 | post01 to post08 (whole slices) | 0 to 8 |
| 9 to 12 | also post09 to post12 (half slices) | 8.5 to 10 |

The logic must assert post01 to postNN as a thermometer code. The register clamps codes above 12.

## pad and termination

The pad has 70 fF of ESD capacitance on its core side and 50 fF of pad and bump on its pin side, with 0.5 Ω of bump and redistribution metal between them. The 0.5 Ω is an estimate. It adds 1 % to the 50 Ω source and does not change the level ratios. The termination is 50 Ω to vss. Both scale with res_scale and cap_scale.

## Level trim

The level trim is a set of fractional legs, driver_trim (circuits/driver_trim.sp), that sits beside the slices on the pad node of tx_driver and takes two of the 48 unit-equivalents. The main slices are 36, so the driver still counts 48. Both fields are 4-bit offset binary and code 8 is neutral, where the trim behaves as two unit-equivalents of ordinary 2:1 slices.

The weight bank holds 0.5 unit-equivalents in 21 steps of 1/42. Each bit k steers a leg of 2^k steps to the MSB plane while it is set and to the LSB plane while it is clear, and a fixed MSB leg of 6 steps makes the bank exactly 2:1 at code 8. One weight code moves level 1 down and level 2 up by about 0.17 mV (0.15 % of a step), and a higher code gives the MSB plane more weight.

The pull bank conducts 1.5 unit-equivalents at code 8. Each bit k has a leg of 2^k steps (step 3/16, split 2:1 over the two planes) that pulls only up while the bit is set and only down while it is clear, and a fixed pull-down leg of one step makes code 8 pull equally both ways. A higher code strengthens the pull-up side. One pull code moves the bow of the levels (levels 1 and 2 against the line through levels 0 and 3) by about 0.27 % of a step.

| Port | Meaning |
|---|---|
| wtrim0 to wtrim3 | level_trim[3:0], MSB against LSB weight, wtrim0 is the least significant bit |
| ptrim0 to ptrim3 | level_trim[7:4], pull-up against pull-down strength, ptrim0 is the least significant bit |

The port order of tx_driver and tx_driver_merged is post01 to post12, msb, msb_post, lsb, lsb_post, wtrim0 to wtrim3, ptrim0 to ptrim3, pin, vdd, vss. tx_lane takes the trim ports after post12 and before pin.

Untrimmed, level 1 is the lowest step at every corner, because the pull-up devices carry more current at level 1 than at level 3. The table gives the ratio of level mismatch from the driver bench, with the best codes found by adding the two single-field sweeps.

| Corner | Untrimmed | Best weight code alone | Best pull code alone | Best pair | Ratio at the pair |
|---|---|---|---|---|---|
| tt | 0.9948 | 7 (0.9963) | 10 (0.9986) | 8, 10 | 0.9986 |
| ss_hot | 0.9857 | 5 (0.9903) | 13 (0.9988) | 7, 13 | 0.9994 |
| ss_cold | 0.9913 | 6 (0.9943) | 11 (0.9989) | 8, 11 | 0.9989 |
| ff_cold | 0.9991 | 8 (0.9991) | 8 (0.9991) | 8, 8 | 0.9991 |

The pull field has two codes left above the ss_hot optimum and eight below it. The weight field has at least five codes either way for mismatch.

## Merged drivers for the lane deck

tx_driver_merged has the ports of tx_driver and a parameter post, which must equal the code on the post pins. Its main slices are one driver_slice instance and its post slices another. Each instance keeps the slice count of the slices it stands for, so the select stages, wire loads and data-pin load are those of tx_driver, and its weight is the units divided by the slices (for example 9 units over 10 slices at post code 10). Below code 1 the post instance holds post01 alone, which then acts as a main slice. The trim legs are the same instance as in tx_driver.

tx_clock_driver (ports msb, lsb, pin, vdd, vss) drives the forwarded clock with the post tap off. The slices' MSB legs hang on msb and their LSB legs on lsb, as in tx_driver_merged, and the post inputs are tied to vss. The lane ties msb and lsb together to one replica mux4 of count 2, whose fins are doubled with its load. A mux4 of count 1 on both planes would launch the clock late. All 48 slices are one instance of count 48, which stands in for the trim legs at code 8 as two more units.

| Driver | Devices simulated |
|---|---|
| tx_driver | 366 (13 slice instances of 22, trim 80) |
| tx_driver_merged | 124 (2 slice instances of 22, trim 80) |
| tx_clock_driver | 22 |

The driver bench compares both with tx_driver at every corner. The sweeps of the static levels and of de-emphasis run on tx_driver_merged, which saves about 80 CPU seconds a corner. The static levels and the trimmed ratio are measured on tx_driver.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| merged_level_error_mv (code 8, post code 0) | 0.001 | 0.001 | 0.001 | 0.001 |
| merged_deemphasis_error_db (post code 4) | 0.0002 | 0.0004 | 0.0003 | 0.0001 |
| clock_wave_error_mv | 5.90 | 6.87 | 7.97 | 4.44 |
| clock_edge_error_ps | 0.23 | 0.40 | 0.40 | 0.12 |

clock_wave_error_mv is the largest difference at any time between tx_clock_driver and tx_driver fed as the forwarded clock. It occurs on the edges, where the trim legs of tx_driver switch slightly ahead of the slices. The settled levels differ by less than 0.05 mV.

## Driver bench

benches/driver.sh runs under the sign-off command with the cells driver_slice, pad and termination, and includes circuits/tx_lane.sp as a level. It needs build/bin/unit_segments and build/bin/driver_figures (make tools). It runs one DC deck for the four static levels with the post tap off, then one 650 ps transient per post code with symbols 0, 0, 3, 3, 0, 0 on both planes and the post planes one symbol later. The driver inputs are fed from 200 Ω sources with 20 ps edges in place of the mux output stage. De-emphasis is 20 log10 of the transition swing over the steady swing, each averaged over the centre 40 % of its symbols. unit_segments counts m × count × weight over the driver_slice instances of tx_driver. The bench also prints rlm_untrimmed. It then measures the four levels at every code of each trim field, makes the model's other tables at its corner (benches/model_tables.sh), runs the logic's own level loop on the model (gorva_model --level-loop), and prints rlm on tx_driver at the code that the loop kept. When the model cannot run, it prints no rlm, so that row fails as not measured.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot, wires 2x | ss_cold, wires 2x |
|---|---|---|---|---|---|---|
| unit_segments | 48 | 48 | 48 | 48 | 48 | 48 |
| level0_mv | 0.00 | 0.02 | 0.00 | 0.00 | 0.02 | 0.00 |
| level1_mv | 115.24 | 106.09 | 108.49 | 122.55 | 106.09 | 108.49 |
| level2_mv | 231.26 | 213.98 | 218.15 | 245.34 | 213.98 | 218.15 |
| level3_mv | 347.58 | 322.94 | 328.39 | 368.02 | 322.94 | 328.39 |
| rlm_untrimmed | 0.9947 | 0.9854 | 0.9911 | 0.9990 | 0.9854 | 0.9911 |
| driver_supply_ma | 4.248 | 3.408 | 3.482 | 5.308 | 3.408 | 3.482 |
| deemphasis_min_db | 0.000 | -0.001 | -0.001 | 0.000 | -0.002 | -0.001 |
| deemphasis_max_db | 4.673 | 4.665 | 4.669 | 4.676 | 4.663 | 4.668 |
| deemphasis_step_db | 0.526 | 0.525 | 0.526 | 0.526 | 0.525 | 0.526 |
| deemphasis_reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU seconds | 68 | 64 | 67 | 69 | 66 | 62 |

These figures come from benches/driver.sh run with the header and cells that benches/ngrun lays out for each corner, with the SIGNOFF variables exported. The sign-off command itself was not run. The CPU seconds are the user time of the whole bench with one ngspice thread. The transient uses a 2 ps step, which gave the same de-emphasis as a 1 ps step to 0.001 dB at ff_cold (code 12) in 40 % less time. The static levels do not depend on the wire loads, because they are DC.

driver_supply_ma is the mean supply current of the four static levels at post code 0, which equals the average over random symbols. The bench also prints deemphasis_codeNN_db for every code.

## tx_lane testbench

benches/blocks/tx_data_lane.sp drives tx_lane at post code 4 with 31 random PAM4 symbols through the pad into 50 Ω. The clocks come from 2 GHz bench sources through 100 Ω and two kit inverters, and the data pins come from kit buffers, with each word launched 100 ps after the rise of ck0. The deck includes kit_cells.spice from its run folder, so you must copy BUFx2_ASAP7_75t_L, INVx3_ASAP7_75t_L and INVx8_ASAP7_75t_L with their PM_ subcircuits there first, with the device names changed from M to N and the W= fields removed. At tt every symbol sampled 156 ps after its slot opens is within 2.9 mV of the ideal level. The samples stay within 10 mV of the ideal level from 148 ps to 230 ps after the slot opens (0.66 UI). The latency from the rise of the bench clock source that opens a slot to the start of the symbol at the pin is therefore about 100 ps. The supply draws 4.74 mA on average, which includes the kit clock inverters and data buffers. The run takes 6 minutes for 5.5 ns, and its operating point needs source stepping because the latches are bistable. At ss_hot the latency is longer, so the fixed samples at 156 ps land on edges. Measured against the static levels of ss_hot, every symbol is within 10 mV from 195 ps to 248 ps after its slot opens (0.42 UI), and the data sequence is correct. ss_cold and ff_cold were not run for this testbench.

## Transistor count

| Level | Devices simulated | Note |
|---|---|---|
| mux4 | 80 | 8 latches of 4, 2 pass gates of 2, 4 pulse decoders of 6, 4 slots of 4, output 2, clock balance 2 |
| driver_slice | 22 | legs 4, predrivers 4, select 12, post inverter 2 |
| driver_trim | 80 | weight and pull banks with their data and code inverters |
| tx_driver | 366 | 13 slice instances, the 36 main slices merged, and the trim legs |
| tx_lane | 686 | four mux4 and tx_driver |
| tx_driver_merged | 124 | the lane deck's driver, main and post slices one instance each |
| tx_clock_driver | 22 | the forwarded clock's driver, all 48 slices one instance |

A driver of 48 separate slice instances would hold 1,056 devices. The merged instance simulates the same circuit with fewer nodes.

## Sizing basis

| Device | Fins or value | Target and equation |
|---|---|---|
| MSB leg NMOS | 12 × weight | triode resistance 5.85 kΩ per fin at tt (Vgs 0.70 V, Vds 0.1 V), 5.85k/12 = 490 Ω, 14 % of the 3.6 kΩ leg |
| MSB leg PMOS | 16 × weight | 7.9 kΩ per fin at tt, 7.9k/16 = 490 Ω, equal to the pull-down so the levels stay symmetric |
| MSB leg resistor | 3150 Ω / (weight × count) | 3.6 kΩ leg (2/3 of a 2.4 kΩ unit) less 490 Ω of device, trimmed by simulation to 347.6 mV at level 3 |
| LSB leg NMOS, PMOS | 6, 8 × weight | half the MSB leg, so the 2:1 ratio holds in the devices too |
| LSB leg resistor | 6300 Ω / (weight × count) | 7.2 kΩ leg less 980 Ω of device |
| predrivers | 4 (MSB), 2 (LSB) × weight | fan-out 3.5 into the leg gates |
| select pass gate | 1 | smallest device, about 3 kΩ into 0.6 fF |
| select tri-state inverter | 3 | stacked pairs hold the post path within 3 ps of the pass-gate path (simulated) |
| mux latches | 1 | smallest device, one slot of slack |
| mux pass gates into r2 and r3 | 2 (N and P) | r3 settles with Cst_r3 while ck0 is high, edge jitter 0.54 ps rms at ss_hot against 1.02 ps with 1 fin and 3.2 fF (simulated) |
| mux store capacitor Cst_r3 | 3.6 fF × count | r3 moves as far as s1b when slot 3 opens, replica alternation 0.006 ps at ss_hot and 0.014 ps at tt (simulated) |
| mux slot inverter | 24 (N and P) | stronger than the pass gate, which cut the alternation of the replica's falls from 0.52 to 0.19 ps at tt (ideal clocks, simulated) |
| mux slot pass gate | 14 (N and P) | b settles within a slot at ss_hot against the 120-fin output inverter (simulated) |
| mux pulse decode | NAND2 4 P and 5 N, inverter 5 and 5 | 14 gate fins of the pass gate over 10 input fins of the pulse inverter, a fan-out of 1.3, and the NAND2 sized for the same fan-out with its logical effort |
| mux output inverter | 60 and 60 (P and N) | settles the 68 fF pin within a slot, equal fins for a high time near 125 ps with 1010 (simulated) |
| mux clock balance | 8 (NMOS gate) on ck90 and ck270 | gate charge of the ten latch pass gates on ck0 and ck180 with 1-fin pass gates into r2 and r3, set by simulation |

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).

## Sign-off entry

The driver bench needs a [[bench]] entry named driver with command `bash benches/driver.sh` and the cells driver_slice, pad and termination. Its rows are deemphasis_zero, deemphasis_range, deemphasis_step, deemphasis_monotonic and driver_segments. level_mismatch and level_mismatch_wire2x stay pending, because the bench prints rlm_untrimmed only.

## Not done

- The sampling window of the capture latch was measured on the earlier static latch (20 ps to 10 ps before the ck180 rise) and has not been measured again for the dynamic latch of the same size.
- tx_data_lane.sp was run at tt and ss_hot only with the earlier mux4, and its samples are placed for tt.
