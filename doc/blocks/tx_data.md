# Transmit data path

The transmit data path serialises the MSB and LSB planes with four quarter-rate muxes (main and post tap of each plane) into a segmented SST driver of 48 unit-equivalents, which drives the channel through the transmit pad. The blocks are mux4, driver_slice, pad and termination. The level tx_lane in circuits/tx_lane.sp contains two subcircuits: tx_driver (the slices and the transmit pad) and tx_lane (four mux4 and one tx_driver). No kit cell is used inside these blocks. The testbenches use BUFx2_ASAP7_75t_L for the data pins and INVx3_ASAP7_75t_L and INVx8_ASAP7_75t_L for the clock pins.

## mux4

Each input passes three equal static pass-gate latches. The first two capture it on the rise of ck180, and the third holds it through its slot: it opens with the second for d0 and d1, whose slots follow the capture directly, and while ck0 is high for d2 and d3 (the second capture on the rise of ck0). The latches use ck0 as the complement of ck180, so the block has no local clock inverter. Every latch has a clocked keeper, because dynamic storage loses its level within the 250 ps hold at ss_hot (PMOS leakage is 3.6 nA per fin there). Each slot drives the merge node through its own clocked inverter of 6-fin devices in 3-high stacks, with the opening clock next to the output and the data device at the rail, the same for every slot, and three skewed inverters drive the output (PMOS and NMOS fins 2 and 6, 8 and 12, 36 and 28). The merge node does not quite settle within a slot, so each output edge moves with the data before it. With PRBS data this jitter is 7.3 ps rms at ss_hot and 4.2 ps at tt, against 10.5 and 5.5 ps with the earlier 2-fin stacks (scratch runs of the schematic, see the design notes). The slot stacks pull the merge node up more slowly than down, by 12 ps at tt and 26 ps at ss_hot, so the first inverter has its trip point well below mid-supply and the later two favour the rise of the output. This holds the output's high time with 1010 on the inputs within 119.2 to 128.0 ps over the four corners and ss_hot with doubled wires, where equal inverters gave 127.6 to 157.0 ps (see the design notes). An earlier merge by a NAND4 stack timed slots 1 and 3 differently from 0 and 2, which made every clock and data edge alternate period by period (see the design notes).

| Pin | Load or timing (tt unless stated) |
|---|---|
| ck0, ck90, ck180, ck270 | 1.18 fF per mux on each phase (4.74 fF on ck0 and ck180 and 4.72 fF on ck90 and ck270 for the four muxes, rises at tt). Idle inverters on ck90 and ck270 (8 fins per device) balance the latch load on ck0 and ck180, so the lane needs no dummy for the muxes |
| d0 to d3 | 0.75 fF while the input latch is open (ck0 high), 0.14 fF while it is shut |
| y | drives the 48 unit-equivalents of one driver input pin, rail to rail |

The latch samples between 20 ps and 10 ps before the 50 % point of the ck180 rise at every corner (sweep of the data edge in 5 ps steps, 20 ps data edges, ideal clocks). Data at the mux pins must therefore be stable from 40 ps before to 10 ps after the rise of ck180. Referred to the rise of ck0 at 0 ps, the data may change between 260 ps and 710 ps, which is the same as from 240 ps before to 210 ps after a ck0 rise. Logic launched on the rise of ck0 therefore has up to 210 ps for its insertion delay and clock-to-output time.

The post-tap muxes (msbp and lsbp pins of tx_lane) must be fed the nibble one slot later, with the previous word's d3 in slot 0, so that msbp_d0 carries the previous word's msb_d3 and msbp_d1 to msbp_d3 carry msb_d0 to msb_d2. The same holds for the LSB plane.

The forwarded clock's replica muxes are not instantiated in tx_lane. The lane level places two of them, one on each plane of tx_clock_driver, so that each carries the load of one driver input pin and its edges match the data edges.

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

tx_clock_driver (ports msb, lsb, pin, vdd, vss) drives the forwarded clock with the post tap off. The slices' MSB legs hang on msb and their LSB legs on lsb, as in tx_driver_merged, and the post inputs are tied to vss. You must drive each plane from a mux4 of its own, because a single mux on both planes carries twice a data mux's load and launches the clock late. All 48 slices are one instance of count 48, which stands in for the trim legs at code 8 as two more units.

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

benches/driver.sh runs under the sign-off command with the cells driver_slice, pad and termination, and includes circuits/tx_lane.sp as a level. It needs build/bin/unit_segments and build/bin/driver_figures (make tools). It runs one DC deck for the four static levels with the post tap off, then one 850 ps transient per post code with symbols 0, 0, 3, 3, 0, 0 on both planes and the post planes one symbol later. The driver inputs are fed from 200 Ω sources with 20 ps edges in place of the mux output stage. De-emphasis is 20 log10 of the transition swing over the steady swing, each averaged over the centre 40 % of its symbols. unit_segments counts m × count × weight over the driver_slice instances of tx_driver. The bench also prints rlm_untrimmed. It then measures the four levels at every code of each trim field, makes the model's other tables at its corner (benches/model_tables.sh), runs the logic's own level loop on the model (gorva_model --level-loop), and prints rlm on tx_driver at the code that the loop kept. When the model cannot run, it prints no rlm, so that row fails as not measured.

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
| mux4 | 130 | 12 latches of 8, 4 slot inverters of 6, output taper 6, clock balance 4 |
| driver_slice | 22 | legs 4, predrivers 4, select 12, post inverter 2 |
| driver_trim | 80 | weight and pull banks with their data and code inverters |
| tx_driver | 366 | 13 slice instances, the 36 main slices merged, and the trim legs |
| tx_lane | 886 | four mux4 and tx_driver |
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
| mux slot clocked inverter | 6 (N and P), 3-high stacks | the merge node settles faster with PRBS data, 7.3 ps rms of data-dependent jitter at ss_hot against 10.5 ps with 2 fins |
| mux output taper | 2 and 6, 8 and 12, 36 and 28 (P and N) | skewed toward the rise of the output, high time with 1010 from 118.5 to 120.9 ps over the corners (clock bench in the CI run of revision dede4db, schematic) |
| mux clock balance | 8 (N and P) on ck90 and ck270 | gate charge of the twelve latches' pass gates on ck0 and ck180, set by simulation |

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).

## Sign-off entry

The driver bench needs a [[bench]] entry named driver with command `bash benches/driver.sh` and the cells driver_slice, pad and termination. Its rows are deemphasis_zero, deemphasis_range, deemphasis_step, deemphasis_monotonic and driver_segments. level_mismatch and level_mismatch_wire2x stay pending, because the bench prints rlm_untrimmed only.

## Not done

- The mux4 output taper (64 fins in its last stage) drives the driver's msb pin of 68 fF at tt, for which the sizer's equation would give 16 and 90 fins. With the skewed taper the output's high time is 120.1 ps at tt, 124.6 ps at ss_hot, 124.5 ps at ss_cold, 119.2 ps at ff_cold and 128.0 ps at ss_hot with doubled wires, against 125 ps (block runs of two mux4 on the replica chains into one tx_driver_merged, schematic).
- tx_data_lane.sp was run at tt and ss_hot only, and its samples are placed for tt.
