# Transmit clock path

The transmit clock path carries the bench's 2 GHz I and Q clocks to the mux clock pins. Two shared CML buffers (`cml_clock_buffer`) drive four 1 mm RC lines (`clock_line`, one per wire I+, I-, Q+, Q-) from their near ends. Every lane's converter input hangs on one tap of the line, and the simulated lane sits at the far end. There, two converters (`c2c`) turn the CML clocks into rail-to-rail CMOS, and four tapered inverter chains (`clock_chain`) drive the mux clock pins. `c2c_tap_load` is the converter's input pair and tail on resistor loads, and it loads the other 15 taps of each line.

## Connections

| Phase | Source |
|---|---|
| ck0 | chain on outp of the I converter |
| ck180 | chain on outn of the I converter |
| ck90 | chain on outp of the Q converter |
| ck270 | chain on outn of the Q converter |

The I converter sits on the far ends of the I+ and I- lines (inp on I+), and the Q converter on Q+ and Q-. The replica's converters take tap t08, and the testbench puts a `c2c_tap_load` there, which draws the same charge over a clock edge.

## Facts for other blocks

| Item | Value at tt |
|---|---|
| c2c input capacitance | 2.57 fF per input at the far-end common mode (limit 4 fF) |
| c2c_tap_load input | 2.94 fF per input at the far-end common mode. Over a full 0.36 V clock edge it draws 1.10 fC as c2c does, within 0.3 % at tt, 4 % less at ss_hot and 6 % more at ff_cold |
| c2c polarity | outp high when inp is above inn, rail to rail |
| c2c static supply current | 0.25 mA (resistor tail, 640 ohm) |
| clock_chain polarity | non-inverting, two stages, out follows in |
| clock_chain load | ck pins of four mux4 blocks (5.4 to 5.5 fF per phase at tt) plus a 2-fin inverter (logic clock buffer or its dummy) |
| clock_chain edge at the mux pins, 10-90 % | 15.4 ps at tt (clock testbench, schematic, Results below) |
| cml_clock_buffer load and tail | 30 ohm, about 12 mA at tt, from a resistor-referenced mirror |
| far-end common mode of the line | 0.52 V at tt |
| kit cells used | none, also in `circuits/clock_tree.sp` |

Every phase must see the same load. The testbench puts a 2-fin inverter on each chain output, which is the logic clock buffer on ck0 and a dummy on the other three, and loads the ck0 buffer with an estimated 2 fF. The mux4 blocks carry their own dummies on ck90 and ck270. Measured as the charge each phase draws on a 15 ps rise at tt, the four mux4 blocks take 5.41 fF on ck0, 5.51 fF on ck90, 5.42 fF on ck180 and 5.51 fF on ck270. The chains were sized for 7.5 fF a phase and were not changed for these pins, which give a nominal quadrature error of 0.57 ps at tt (Results below).

## Sizing basis

| Block | Device | Fins or value | Target and equation |
|---|---|---|---|
| cml_clock_buffer | Rlp, Rln | 30 ohm | far-end 10-90 % edge. Below 60 ohm because the line and taps alone give 36 ps from an ideal driver |
| cml_clock_buffer | Np, Nn | 1145 | tail current 12 mA = 0.36 V / 30 ohm through one side at about 11 uA per fin, input high 0.55 V, tail node 0.13 V |
| cml_clock_buffer | Nref | 67 | 12 uA per fin at 0.42 V with the reference current (vdd - Vgs) / rref |
| cml_clock_buffer | Ntail | 1336 | 20 times Nref, widened for its 0.13 V drain against the diode's 0.42 V |
| cml_clock_buffer | Rref | 330 ohm | 0.36 V nominal swing at tt so that ss_hot keeps 0.30 V |
| clock_line | sections | 32 pi sections | 150 ohm and 180 fF per mm, two sections per tap segment |
| c2c | Nip, Nin | 48 | 2.2 fF of gate per input (input 2.57 fF with Miller), offset 5.1 mV sigma from 25 mV / sqrt(48) on each side |
| c2c | Rtail | 640 ohm | about 0.14 mA a side at the crossing with the tail near 0.18 V |
| c2c | Nloadp, Nloadn | 16 PMOS | diode load puts the amplifier output near the inverter trip point |
| c2c | Ncrossp, Ncrossn | 10 PMOS | cross pair below the diode width (ratio 0.63) for gain without hysteresis |
| c2c | first inverters | 4 N, 4 P | noise at their trip point: 0.20 ps rms at ss_hot, where 2 fins gave 0.30 ps (clock testbench, schematic) |
| c2c | output inverters | 4 N, 4 P | drive the chain input |
| c2c | keepers | 4 N, 4 P | equal to the output inverters so outp and outn cross together |
| c2c_tap_load | Nip, Nin, Rtail | 48, 640 ohm | the converter's pair and tail |
| c2c_tap_load | Rsidep, Rsiden | 2430 ohm | drains at the converter's 0.32 V at the crossing with 0.16 mA a side |
| c2c_tap_load | Rbridge | 20 kohm | drains swing far enough that a full edge draws the converter's 1.10 fC at tt |
| clock_chain | stage 1 | 4 N, 4 P | C_in = 0.5 fF |
| clock_chain | stage 2 | 16 N, 16 P | gamma = 3.52 (tt, from FO1 and FO4 delays with junction areas, `benches/blocks/tx_clock_gamma.sp`) gives alpha = 5.3 from alpha (ln alpha - 1) = gamma. With C_load = 7.5 fF (mux pins, logic buffer and wire), n = ln(7.5 / 0.5) / ln 5.3 = 1.6, and the fewest even count is 2, so the stage ratio is sqrt(15.0) = 3.9 |

Gamma measured the same way is 4.12 at ss_cold, 3.84 at ss_hot and 3.11 at ff_cold.

## Clock tree level

`circuits/clock_tree.sp` joins the two CML buffers, the four lines, 28 tap loads, the lane's converters and chains at the far end and the replica's at tap t08, as the lane deck and the block testbench below use them. The logic clock buffer on ck0 is `logic_clock_inverter`, a 2-fin inverter defined in the same file, with 2 fF of estimated divider input behind it and a 0.15 fF wire on its output, and the other three phases carry its input charge as 0.237 fF capacitors (0.166 fC over a 20 ps edge at tt). The kit's INVx1_ASAP7_75t_L stood there before (3 fins each). Its extracted network and the model's gate current made the lane stop at ff_cold with a largest step of 5 ps (design notes, transmit clock path).

The tree holds 176 transistors: 72 in the four converters, 32 in the eight chains, 56 in the tap loads, 8 in the CML buffers and 8 in the logic clock inverters.

### Steps testbench

`benches/blocks/tx_clock_cml_steps.sp` drives the clock tree as the lane deck does (50 Ω sources with 25 ps edges, KLU, Gear, `abstol=1e-11`, `uic`) with the lane's largest step of 5 ps. It runs eight starts to 3 ns, with the sources delayed by 0 to 2.59 ps in steps of 0.37 ps, prints `stopped_runs`, and measures the far-end swing and edges of I+ over the last nanosecond of the last start. It exits with status 1 when any start stops early or an edge is missing. Run it with `benches/ngrun CORNER benches/blocks/tx_clock_cml_steps.sp RUNDIR cml_clock_buffer clock_line c2c c2c_tap_load clock_chain clock_tree`.

| Corner | Stopped runs | Far-end swing | Rise, fall (10-90 %) | CPU for eight starts |
|---|---|---|---|---|
| tt | 0 of 8 | 358.7 mV | 54.7 ps, 48.5 ps | 40 s |
| ss_hot | 0 of 8 | 300.2 mV | 63.6 ps, 57.7 ps | 35 s |
| ss_cold | 0 of 8 | 327.5 mV | 64.0 ps, 57.6 ps | 49 s |
| ff_cold | 0 of 8 | 399.5 mV | 47.4 ps, 40.4 ps | 48 s |
| ss_hot, wires 2x | 0 of 8 | 300.2 mV | 64.7 ps, 58.7 ps | 43 s |
| ss_cold, wires 2x | 0 of 8 | 327.5 mV | 65.2 ps, 58.7 ps | 45 s |

With the kit inverters and the earlier tap loads, 4 of the same 8 starts stopped at ff_cold. These are schematic runs on the working tree after the change, with `benches/ngrun`.

## Clock testbench

`benches/clock.sh` is a command bench. It needs `clock_jitter_sum`, `clock_quadrature`, `clock_alternation`, `clock_launch`, `clock_mux_edges` and `clock_rx_phase` built into `$BUILD/bin` (make builds them), and the sign-off netlist must hold these cells: cml_clock_buffer, clock_line, c2c, c2c_tap_load, clock_chain, mux4, driver_slice, driver_trim, pad, termination and BUFx2_ASAP7_75t_L, and for the receive sweep clock_receiver, rccr_quadrature, rx_phase_interpolator, slicer_clock_buffer and slicer_clock_tap_load. The bench stops when mux4, driver_slice or driver_trim is missing. It runs these decks one after another in `$SIGNOFF_DIR`:

1. `path_nominal`, `path_low` and `path_high` are the whole path from the bench sources to the clock pins of four mux4 blocks (`benches/clock/path_body.sp` with `path_control.sp` and `mux_loads_mux4.sp`) at vdd and at vdd minus and plus 10 mV. The bench sources swing 0.35 V to 0.55 V on each side through 50 ohm with linear 31.25 ps ramps (25 ps from 10 % to 90 %), and Q lags I by 125 ps. Edges are taken after 0.5 ns, where every crossing is within 0.02 ps of the next period's.
2. `pin` measures the charge that the ck0 pins of the four mux4 blocks draw on the rise at 0.5 ns.
3. `bias` finds the far-end common mode, the two chain inputs that put each chain stage at its trip point, and for each converter stage the input level that puts its nodes where they cross in `path_nominal`. These are the amplifier's input common mode, the level of xp and xn for the first inverters and the level of yp and yn for the output stage.
4. `noise` holds each stage at its crossing with noiseless sources and runs one `.noise` analysis per stage from 1 MHz to 100 GHz.
5. `replica` runs the forwarded clock's transmitter on its own converters and chains at tap t08 (`benches/clock/replica.sp`, with `circuits/tx_lane.sp` included). One replica mux4 of count 2 sends 1010 into both planes of `tx_clock_driver`, which drives its pad and 50 ohm. For comparison, two data mux4 blocks on the same phases and pattern drive the MSB and LSB planes of `tx_driver_merged` at post code 0 and trim code 8 on both fields, into its own pad and 50 ohm. Edges are taken after 1 ns.
6. `rx_delay` is the receive clock path's phase-code sweep, run with the corner's header and netlist linked as `header.spice` and `cells.spice`.
7. `mux/mux_prbs` (`benches/clock/mux.sh`, with `path_body.sp`, `mux_prbs_loads.sp` and `mux_prbs_control.sp`) is the path of step 1 with the four mux4 blocks, where the MSB mux takes 64 symbols of PRBS7 (x^7 + x^6 + 1, seed 117) through kit BUFx2_ASAP7_75t_L cells and drives the msb pin of `tx_driver_merged` at post code 0 and trim code 8. Word 0 is held from the start, the data change every 500 ps from 100 ps with 20 ps edges, and the edges of words 2 to 17 are taken from the first ck0 rise after 1 ns. The deck starts from zero and runs with a largest step of 5 ps. `clock_mux_edges` gives each output edge its slot from that ck0 rise and prints the worst rms, and the replica's high time comes from the replica deck's output edges.

The path and pin decks start from an operating point, where the mux4 latches' stored nodes have no DC path. `mux_loads_mux4.sp` therefore sets `rshunt` to 1 Gohm.

For every stage only its own devices count. The script picks their integrated output noise by instance path from the per-device totals of ngspice, and the jitter tool adds them in quadrature. The buffer is held at zero differential input, where its differential nodes cross. Each converter stage sits in its own copy of the converter, with its inputs held at the level from `bias` and the nodes after it held at their own crossing levels. At equal inputs and the far-end common mode the amplifier's outputs sit below the first inverters' trip point, so yp and yn would rest far above their crossing, where the inverters' gain and noise are low. Each chain stage is held where its own output is at vdd/2, using a separate chain copy for each stage, because a single bias cannot put both inverters at their trip points. In the noise deck the mux4 pins are a capacitor equal to the charge per volt from `pin`, because the mux4 latches have no operating point with a clock held at mid-rail. The slew of each stage comes from the nominal transient at the same crossing, and the smaller of the rising and falling slews is used. The supply sensitivity of a stage is the larger of its rising and falling delay shifts over the 20 mV step.

Note that the keepers make the output stage's held point a metastable one. The `.noise` result there is finite and is taken as the output stage's noise (2.1 mV at tt).

### Figures

| Figure | Meaning |
|---|---|
| rj_ps | random jitter at the mux pins, per-stage sigma_v over slew, in quadrature |
| noise_hold_offset_mv | largest distance of a held converter stage's nodes in `noise` from their crossing level in `path_nominal` |
| supply_jitter_ps | per-stage supply sensitivity times 2 mV rms, added linearly |
| supply_noise_assumed_mv | the assumed supply noise, 2 mV rms |
| quadrature_nominal_ps | largest deviation from 125 ps between consecutive slot boundaries, worst pairing of the two edges of each boundary, no mismatch |
| duty_error_ps | largest deviation of a phase's high time from 250 ps |
| cml_swing_mv | far-end swing of I+ |
| cml_edge_ps | far-end 10-90 % edge of I+, the slower of rise and fall |
| pin_edge_ps | 10-90 % edge at ck0, the slower of rise and fall |
| clock_supply_power_mw | power from the clock supply of the whole testbench: both CML buffers, 30 tap loads, the lane's converters, chains and mux4 blocks |
| replica_spacing_0_180_ps, replica_spacing_90_270_ps | worst spacing of the ck0 to ck180 rises and the ck90 to ck270 falls at the replica mux pins, less 250 ps |
| mux_alternation_ps | half the largest change between consecutive periods of the replica mux output, either edge |
| replica_launch_rise_ps, replica_launch_fall_ps | mid-swing crossing of the forwarded clock pin less that of the data pin, rising and falling edges, averaged over the pairs of edges less than 125 ps apart (at least 3 pairs). Each pin's mid-swing is halfway between its own highest and lowest value after 1 ns. No sign-off row |
| replica_mux_high_ps, data_mux_high_ps | mean high time at vdd/2 of the replica mux output and of the MSB data mux output. No sign-off row |
| mux_edge_jitter_ps | rms of the MSB data mux output edges about the mean of their slot and direction, 64 PRBS symbols, worst of the eight |
| mux_high_time_ps | mean high time at vdd/2 of the replica mux output with 1010, the same edges as replica_mux_high_ps |
| rx_delay_min_ps, rx_delay_max_ps, rx_delay_range_ps, rx_delay_step_max_ps, rx_delay_reversals, rx_clk_duty_error_ps | from `rx_delay.sp`, whose owner's notes define them |

### Results

Each column is one run of `signoff sim signoff/gorva.toml clock` at that corner on the working tree of the change that holds the converter's stages at their crossings in `noise` and gives the converter 4-fin first inverters (schematic, four mux4 blocks on each phase).

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot, wires 2x | ss_cold, wires 2x |
|---|---|---|---|---|---|---|
| rj_ps | 0.175 | 0.270 | 0.224 | 0.125 | 0.277 | 0.231 |
| supply_jitter_ps | 0.152 | 0.219 | 0.257 | 0.102 | 0.233 | 0.272 |
| noise_hold_offset_mv | 0.001 | 0.001 | 0.002 | 0.001 | 0.001 | 0.001 |
| quadrature_nominal_ps | 0.565 | 0.720 | 0.660 | 0.500 | 0.723 | 0.663 |
| duty_error_ps | 0.60 | 0.72 | 0.91 | 0.49 | 0.63 | 0.83 |
| cml_swing_mv | 358.7 | 300.2 | 327.5 | 399.5 | 300.2 | 327.5 |
| cml_edge_ps | 57.0 | 65.5 | 65.7 | 49.7 | 66.6 | 66.8 |
| pin_edge_ps | 15.4 | 20.9 | 17.5 | 13.0 | 21.3 | 17.8 |
| clock_supply_power_mw | 24.9 | 18.7 | 18.4 | 33.5 | 18.8 | 18.4 |

Per-stage jitter from the same runs:

| Stage | tt sigma_v (mV) | tt slew (mV/ps) | tt sigma_t (ps) | ss_hot sigma_v (mV) | ss_hot slew (mV/ps) | ss_hot sigma_t (ps) |
|---|---|---|---|---|---|---|
| buffer_line | 0.397 | 15.7 | 0.025 | 0.457 | 11.3 | 0.041 |
| converter_amp | 2.37 | 35.0 | 0.068 | 2.38 | 21.2 | 0.113 |
| converter_inverter | 12.2 | 98.4 | 0.124 | 12.0 | 59.9 | 0.200 |
| converter_output | 2.09 | 110.9 | 0.019 | 2.60 | 76.6 | 0.034 |
| chain_first | 4.34 | 47.1 | 0.092 | 3.95 | 32.4 | 0.122 |
| chain_second | 1.64 | 49.9 | 0.033 | 1.85 | 35.4 | 0.052 |

The whole testbench took 206 to 232 CPU seconds a corner in the clean-clone CI run of revision 7aee124, and 211 at tt in a run of revision 08258c4 beside six other benches, within the 6 CPU-minutes of the plan's table (Benches and budgets); on the slower host of the clean-clone CI run of revision 0fd6371 it took 476 to 537. An earlier version with one replica mux and no data path took about 230 CPU seconds for the transmit part and 460 to 580 for the receive sweep, on a host that was not recorded. The second replica mux and the data path raised the replica deck from 65 to 168 CPU seconds at tt and from 64 to 146 at ss_hot.

### Replica launch

The replica deck was run alone at tt and ss_hot (wire scale 1), on revision 24e1c63 with the split driver applied, with the header and cells of `signoff sim signoff/gorva.toml clock` and driver_trim added to the cells, and its figures were read by the bench's own code. Every figure is from the schematic. The earlier wiring, one replica mux on both planes of the driver, was run in a scratch copy of the same deck.

| Figure | tt, one mux | tt, mux per plane | ss_hot, one mux | ss_hot, mux per plane |
|---|---|---|---|---|
| replica_launch_rise_ps | 18.12 | -0.52 | 13.79 | -0.55 |
| replica_launch_fall_ps | 15.24 | -0.40 | 16.99 | -0.46 |
| replica_mux_high_ps | 127.79 | 130.65 | 149.02 | 144.65 |
| data_mux_high_ps | 130.81 | 130.66 | 145.18 | 144.72 |
| replica_spacing_0_180_ps | 0.001 | 0.002 | 0.002 | 0.003 |
| replica_spacing_90_270_ps | 0.000 | 0.000 | 0.000 | 0.000 |
| mux_alternation_ps | 0.000 | 0.000 | 0.0015 | 0.0005 |

These runs used the mux4 with equal output inverters and 2-fin slot stacks. With the skewed output taper, 6-fin slot stacks and 16-fin chains, the clock bench in the clean-clone CI run of revision dede4db gave these figures (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot, wires 2x | ss_cold, wires 2x |
|---|---|---|---|---|---|---|
| replica_launch_rise_ps | -0.451 | -0.512 | -0.497 | -0.388 | -0.530 | -0.532 |
| replica_launch_fall_ps | -0.485 | -0.531 | -0.477 | -0.456 | -0.549 | -0.497 |
| replica_mux_high_ps | 119.31 | 118.95 | 120.77 | 120.09 | 118.54 | 120.38 |
| data_mux_high_ps | 119.43 | 119.05 | 120.89 | 120.22 | 118.62 | 120.50 |
| quadrature_nominal_ps | 0.394 | 0.467 | 0.467 | 0.388 | 0.700 | 0.528 |
| pin_edge_ps | 16.60 | 22.65 | 19.17 | 13.64 | 23.11 | 19.54 |

With a mux on each plane the forwarded clock crosses mid-swing about 0.5 ps ahead of the data, and the replica mux's high time matches the data mux's within 0.13 ps, so the difference from 125 ps belongs to mux4 itself.

Note that the data muxes share the replica phases in this deck, so each replica chain carries four mux4 blocks, against two in the lane. One more mux4 on the chains delayed the mux output edges by 1.5 ps at tt and 2.0 ps at ss_hot.

The 24-seed mismatch run, which prints quadrature_error_ps, is not part of this testbench yet.

### Mux with slot pulses

With the mux4 of slot pulses and pass gates, one replica mux of count 2 and the PRBS deck, the clock testbench gave these figures. Each column is one run of the transmit decks of `benches/clock.sh` (path, pin, replica and `mux.sh`, without the noise decks and the receive sweep), with `benches/ngrun`'s header and cells and BUFx2_ASAP7_75t_L added to the cells (schematic).

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot, wires 2x | ss_cold, wires 2x |
|---|---|---|---|---|---|---|
| mux_edge_jitter_ps | 0.110 | 0.316 | 0.087 | 0.039 | 0.538 | 0.244 |
| mux_high_time_ps | 124.52 | 124.93 | 125.01 | 124.39 | 124.56 | 124.80 |
| mux_alternation_ps | 0.187 | 0.331 | 0.280 | 0.108 | 0.312 | 0.273 |
| replica_spacing_0_180_ps | 0.099 | 0.111 | 0.106 | 0.092 | 0.108 | 0.106 |
| replica_spacing_90_270_ps | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| quadrature_nominal_ps | 0.445 | 0.399 | 0.450 | 0.486 | 0.467 | 0.459 |
| replica_launch_rise_ps | -0.536 | -0.611 | -0.584 | -0.491 | -0.597 | -0.583 |
| replica_launch_fall_ps | -0.437 | -0.441 | -0.394 | -0.432 | -0.410 | -0.371 |

`mux.sh` adds about 69 CPU seconds at tt, nearly all of it the 9.2 ns PRBS deck. Its largest step of 5 ps scatters the edges by about 0.1 ps rms, where 3 ps gave 0.03 ps at tt with the earlier sizes. The replica's falls alternate more than its rises, because slot 1 drives its inverter from a latch and slot 3 from a stored node. The 24-fin slot inverters hold this to 0.33 ps, where equal 18-fin inverters and pass gates gave 0.52 ps at tt and 0.88 ps at ss_hot.

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
