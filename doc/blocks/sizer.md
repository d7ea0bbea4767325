# Kit tables and sizer

The lane's first-cut sizes come from tables measured on the kit's LVT models and from the equations in `gorva_sizer`. A make test then holds every leaf netlist to the sizer's output, so a size that changes in a netlist without its equation, or the other way round, fails.

## Tables

`make tables` runs `tables/run_corner` at tt, ss_hot, ss_cold and ff_cold. Each corner runs two decks through `benches/ngrun` (so the header and `.spiceinit` are the sign-off ones) and writes plain CSV files into `build/tables/<corner>/`. The first line of each file is a comment naming the command that made it, and the second names the columns. All four corners take about 40 CPU-seconds.

| File | Columns | Contents |
|---|---|---|
| mos_iv.csv | device, nfin, vds, vgs, id_ua, gm_us, gm_id, gds_us | gate sweep 0 to 0.75 V in 10 mV steps at vds 0.05 to 0.65 V in 50 mV steps and at vdd, per fin |
| mos_cap.csv | device, nfin, vds, vgs, cgg_ff, cgs_ff, cgd_ff, cdd_ff | small-signal capacitances per fin on the same grid |
| mos_ron.csv | device, nfin, vds, ron_ohm, rds_ohm | gate at the rail, vds 5 to 350 mV, static and small-signal resistance of one fin |
| inverter.csv | devices, fanout, tphl_ps, tplh_ps, tpd_ps | 2-fin inverter at fanout 0 to 8, without (bare) and with (junction) junction areas |
| gamma.csv | devices, t0_ps, fo4_ps, gamma | gamma = 4 t0 / (t4 - t0) from the unloaded and the fanout-of-four delay |

PMOS voltages and currents are given as magnitudes. Every device carries the junction areas of the netlist rules (`asej`, `psej` scaled by nfin) except the bare inverter set. Each sweep runs at one fin and at eight fins, and `run_corner` fails when the per-fin current of the two differs by more than 2 %. It also fails when a file has missing or non-numeric fields, or when the FO4 or the NMOS current differs from the kit's figures by more than 10 %.

### Measured figures

| Corner | FO4 bare (kit) | FO4 with junctions | gamma bare | gamma with junctions | NMOS uA/fin at Vgs 0.70 V, Vds 0.35 V (kit) | at Vgs 0.35 V (kit) |
|---|---|---|---|---|---|---|
| tt | 7.18 ps (7.3) | 9.08 ps | 1.14 | 3.62 | 37.3 (37) | 5.80 (5.8) |
| ss_hot | 9.21 ps (9.3) | 11.97 ps | 1.17 | 3.94 | 28.0 (28) | 5.07 (5.1) |
| ss_cold | 8.29 ps (8.5) | 10.85 ps | 1.34 | 4.31 | 30.5 (30.5) | 3.96 (4.0) |
| ff_cold | 6.12 ps (6.3) | 7.47 ps | 1.03 | 3.09 | 48.1 (48) | 7.40 (7.4) |

The bare FO4 is 1.0 to 2.9 % faster than the kit's figure, and the currents agree within 1 %. The per-fin current at eight fins equals the one-fin value within 0.001 %.

Note that the junction areas of the netlist rules add about 0.059 fF of drain junction per fin, more than the gate capacitance of a fin (0.042 fF at mid-rail). They make an inverter 25 % slower and raise gamma from about 1.1 to 3.6 at tt. The sizer uses the gamma with junction areas, because every block netlist carries them. The capacitance ratio (cdd_n + cdd_p) / (cgg_n + cgg_p) at mid-rail is only 1.62 at tt. The delay figure is higher because it also carries the Miller charge of cgd and the input slope in the unloaded delay.

## Sizer

`make sizes` builds `gorva_sizer` and writes `build/sizer/sizes.txt` from the tt tables and `sizer/targets.csv`. You can run it by hand:

```
build/bin/gorva_sizer --tables build/tables/tt --targets sizer/targets.csv
```

Each device gets one line, `block device nfin=K  # equation = value, rounding`. A device inside an instance is named by its path (`threshold_dac Xout0.Xbit3.Nsn`). A block parameter set other than the default is written after the block name, for example `driver_slice(weight=0.5)`. Lines that begin with `#` carry the kit figures, the intermediate results and the checks.

The rounding rules are printed at the top of the output. Currents, offsets and the drive for an edge or fan-out limit round up, capacitance limits round down, and ratios and tapers go to the nearest fin. No device has fewer than one fin.

`sizer/targets.csv` holds the design targets that the equations take as inputs (swing, load resistor, bias voltages, loads), each with its source. Change a target there, not in the code.

### Equations

| Block | Device | Equation |
|---|---|---|
| cml_clock_buffer | Np, Nn | I_tail / I_n at the chosen gm/ID with the input high, I_tail = swing at tt / R_load |
| cml_clock_buffer | Nref | ((vdd - V_bias) / R_ref) / I_n(V_bias, V_bias) |
| cml_clock_buffer | Ntail | I_tail / I_n(V_bias, V_tail) |
| c2c, c2c_tap_load | Nip, Nin | C_max / (cgg + A cgd) at the pair bias, rounded down (4 fF per input) |
| c2c | Nloadp, Ncrossp | side current over the PMOS current per fin at the output common mode, split by the cross ratio |
| c2c | output inverters, keepers | chain input and wire over the target fan-out |
| clock_chain | every stage | alpha from alpha (ln alpha - 1) = gamma, n = ln(C_load / C_in) / ln alpha to the nearest even count |
| logic_clock_inverter | Ndown, Nup | the 2-fin logic clock buffer or dummy that the chain load counts, checked in `circuits/clock_tree.sp` |
| mux4 | Nq*, Nt* | every slot alike, slot inverter and pass gate fins set by simulation (settling at ss_hot and the replica's fall alternation) |
| mux4 | pulse inverter, NAND2 | pass-gate fins over twice the fan-out h = 1.3, the NAND2 from its load over 2 h and its logical effort of 2.5 |
| mux4 | Ny_n, Ny_p | R_fin C_load / tau into the measured 68 fF pin, tau = 22.5 ps |
| driver_slice | legs | R_on per fin at the leg's drain voltage / (share x R_leg), MSB rounded up to even so the LSB leg is exactly half |
| driver_slice | predrivers | leg gate fins / (2 x fan-out) |
| driver_slice | variants | weight=0.5 halves legs and predrivers, count=36 (48 - 8 - 0.5 x 4 - 2 trim units) scales every device |
| driver_trim | weight legs | R_on,n / (8 % R_leg) rounded up to steps of 3 fins, PMOS at 4 fins a step, the nearest ratio to R_on,p / R_on,n |
| driver_trim | pull legs | 2 R_on,n / (10 % R_leg) to the nearest step of 3 fins for the stack of two, PMOS at 4 fins a step |
| driver_trim | data inverters | leg gate fins / (2 x 6), every weight leg counted on both planes |
| clock_receiver | Nn, Np | T / (R_f parallel Z_rccr) over gm_n + gm_p per fin at the trip point, the PMOS at vdd - V_trip |
| rx_phase_interpolator | weighting switches | 2^b unit switches, so each switch stays the same share of its resistor, with an equal dummy on the other arm |
| rx_phase_interpolator | Nvm | half the first comparator stage, so vm sits at its trip |
| rx_phase_interpolator | Ndrv, Npre | Ndrv set by simulation for a far-end spine edge under 40 ps at ss_hot with doubled wires, Npre = nfin(Ndrv) / 4 |
| rx_retimer | Nb*_inv | 0.69 R_fin C_q / 3 ps, with C_q the logic pin and the wire |
| rx_retimer | Nck*_inv | 0.69 R_fin C_clock / 3 ps, the local clock complement whose delay is the master-slave overlap |
| slicer_clock_buffer | Nk, Nb | 2.2 R_fin C_clk / edge, with R_fin from the inverter delay slope |
| strongarm_slicer | Nin, Nref | 2 (25 mV / sigma_pair)^2, with sigma_pair the 12 mV budget less the latch share referred through the pair gain |
| strongarm_slicer | Ntail | pair and trim current at the top threshold over the tail current per fin at a 60 mV drop |
| strongarm_slicer | Nckn, Nckp | 0.69 R_fin C_ckb / 8 ps, with C_ckb the tail gate, the four reset gates and the wire |
| strongarm_slicer | Neu*, Ncu*, Neq*, Ncq* | three thermometer units of 8 fins on each side for trim bits 4 and 5, the weight of bit 4 |
| strongarm_slicer | Nrdin, Nrdref | 6 fins, by simulation, so no residue of the last decision reverses the trim |
| threshold_dac | Nsn, Nsp | R_on,fin / 20 ohm at the lowest drain voltage, to the nearest fin, because the arm resistor is shortened by the switch |

The sizer also prints checks that set no size: the gate fins on each mux clock pin, the DAC predriver delay into the switch gates, the interpolator's arm droop, unit switch share and spine taper, the converter's edge shift sigma (offset sigma over the crossing slew), the trip point of an equal-fin inverter against the converter's output common mode, an Elmore bound on the CML load resistor from the far-end edge, the largest tap capacitance that the same Elmore sum allows at the chosen load, and the slicer's trim range at the top threshold. Devices set by simulation or by a plain rule (minimum size, matched, static select) carry that rule in their line.

## Size check

Two targets of `make test` belong to the sizer. `sizer_unit` runs the unit tests and the check cases in `tests/cases/sizer_*`. `sizer_netlists` runs `gorva_sizecheck` on `build/sizer/sizes.txt` and the leaf netlists in `circuits/`. For every N device of every block, through any instances of subcircuits in the same files, the check compares nfin with the sizer's line. A file given as `path:name` yields only that subcircuit, which is how the level trim legs (`circuits/tx_lane.sp:driver_trim`) are checked inside a level file. It fails when a device is missing from the sizer's output, when the sizer lists a device the netlist lacks, when a fin count differs and is not a listed miss, when a file is missing or garbled, and when an instance or device has an `m=` other than 1. `sizer_netlists` builds the tt tables first, so it needs ngspice and the PDK like the benches.

```
build/bin/gorva_sizecheck --listed-misses tests/cases/sizer_listed_misses.txt build/sizer/sizes.txt circuits/c2c.sp ...
```

### Listed misses

A listed miss is a known fin difference that the check accepts while it stays exactly as written. `tests/cases/sizer_listed_misses.txt` holds one line per device: the block as the sizer names it (with its parameters for a variant), the device path, the netlist's fins, the sizer's fins and a short reason. Lines that begin with `#` are comments. The check prints every match as `listed miss` with its reason and counts them at the end. These cases fail:

- a fin difference that is not listed,
- a listed device that differs by other numbers,
- a listed line whose device no longer differs, or whose block was not checked,
- a list that is missing or garbled (a bad fin count, equal fin counts, no reason, or a device listed twice).

When you change a netlist or an equation so that a listed device agrees, remove its line in the same change. When a new difference is a deliberate design choice, add a line with its reason, and put the finding below.

## Differences from the netlists

The netlists in `circuits/` are frozen for integration, so every fin difference from the tt output must either be modelled in the sizer or be listed. The candidate equations below come from the netlist comments and the owners' notes, with their inputs taken from `sizer/targets.csv`. None of them lands on a netlist value, so those differences are listed misses.

### Equations and checks added

| Block | Change | Effect at tt |
|---|---|---|
| strongarm_slicer | Nck drives the four 2-fin reset gates on ckb besides the tail gate, as the netlist comment states | C_ckb from 1.50 to 1.84 fF, Nckn and Nckp from 3 to 4 fins. With the netlist's 72-fin tail the same equation gives 7 against the netlist's 6 |
| clock_receiver | the PMOS gm is taken at vsg = vdd - V_trip (0.36 V), not at 0.34 V | gm per fin pair from 119 to 126 uS, Nn and Np from 23 to 21 fins |
| cml_clock_buffer | check of the tap capacitance that the Elmore sum allows for a 50 ps far-end edge at R_load = 30 ohm | 0.77 fF per tap, against 2.57 fF in the netlist and the 4 fF budget |
| c2c | check of the equal-fin inverter trip point from the current tables | 0.337 V at tt against the 0.35 V output common mode target |
| mux4 | output load from the charge that the tx_driver msb pin draws over a full swing | 30 fF to 68 fF, Ne and Ny from 13 and 52 to 16 and 90 fins |
| driver_slice | the two unit-equivalents of the level trim come off the main slices | count=38 to count=36 |

The Elmore sum agrees well with the transmit clock bench. With the netlist's 2.57 fF taps it gives about 57 ps, and the bench measured 57.2 ps at tt.

### Equations tried that do not land

| Devices | Equation | Result |
|---|---|---|
| c2c Nip, Nin | tap capacitance from the 50 ps far-end edge at R_load = 30 ohm | at most 0.77 fF (14 fins), far below the netlist's 2.57 fF (48 fins) and the 4 fF that the offset budget uses |
| c2c Nloadp, Ncrossp | output common mode at the table trip point of 0.337 V | 19 and 12 fins, against 16 and 10. The netlist's 26 fins a side put the common mode near 0.32 V |
| c2c Ndown2, Nup2, keepers | fan-out 2 into the chain input plus the keeper gates, which also hang on outp and outn | 6 fins, against 4. With 4 fins the netlist drives a fan-out of 2.4 |
| strongarm_slicer Nin, Nref | pair from the 45 mV trim range at the top threshold, N = N_trim (I/gm) / range | an upper bound of 55 fins, not a size. The offset budget sets the lower bound of 13, and the netlist's 40 gives about 60 mV of range |
| slicer_clock_buffer Nkn, Nkp | 25 ps edge with the driver's own load, edge = 2.2 R_fin (C_clk + N gamma C_inv) / N | 39 fins, because the self-load alone takes 13.7 ps of the 25 ps |

### Listed misses and findings

`make sizer_netlists` passes with 43 listed misses at tt. Each row below stands for the lines of the list with the same reason.

| Block | Devices | Netlist | Sizer | Reason and finding |
|---|---|---|---|---|
| cml_clock_buffer | Np, Nn | 1145 | 1104 | the netlist took about 10.5 uA a fin, the table gives 10.9 uA at 0.42 V and 0.21 V |
| cml_clock_buffer | Ntail | 1336 | 1304 | 20 times Nref, set by simulation, where 12 mA over 9.21 uA a fin at a 0.13 V drain gives 1304 |
| cml_clock_buffer | Nref | 67 | 71 | 67 fins carry the current of the earlier 344 ohm rref (67.4 fins). With 330 ohm the diode needs 70.3 fins at 0.42 V |
| c2c, c2c_tap_load | Nip, Nin | 48 | 74 | the 4 fF budget and the line's edge conflict at a 30 ohm load (see above), so the edge must be settled before the pair can be sized |
| c2c | Nloadp, Nloadn, Ncrossp, Ncrossn | 16, 10 | 23, 14 | common mode near 0.32 V, below both the 0.337 V trip and the 0.35 V target |
| c2c | Ndown2, Nup2, keepers | 4 | 3 | the sizer counts the chain input only, the netlist carries the keeper gates too |
| clock_receiver | Nn, Np | 24 | 21 | 24 fins give a loop gain of 5.8, and 20.7 fins give 5. Note that the inverter's own output conductance (4.4 uS a fin pair at the trip point) is not in the owner's loop gain, and with it 5 needs 26 fins |
| slicer_clock_buffer | Nkn, Nkp, Nbn, Nbp | 16 | 18 | 16 fins give about 27 ps into 10 fF against 25 ps |
| slicer_clock_buffer | Nx3n, Nx3p, Nx4n, Nx4p | 4 | 5 | a quarter of the 16-fin netlist driver |
| strongarm_slicer | Nin, Nref | 40 | 13 | the pair is set by the 32 to 40 trim ratio, between the 13 fins of the offset budget and the 55 fins that the 45 mV range allows |
| strongarm_slicer | Ntail | 72 | 31 | follows the 40-fin pair, for which the same equation gives 58 |
| strongarm_slicer | Nckn, Nckp | 6 | 4 | follows the 72-fin tail, for which the same equation gives 7 |

## Sizes at the other corners

The sizer runs on any corner's tables (`--tables build/tables/ss_hot`). The netlists are held to the tt output, but the spread shows where a tt size leaves little margin.

| Item | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| driver leg on-resistance per fin at 0.1 V, NMOS and PMOS | 5845, 7893 ohm | 8173, 12154 ohm | 7130, 9976 ohm | 4577, 5792 ohm |
| MSB leg devices at 12 and 16 fins, NMOS and PMOS | 487, 493 ohm | 681, 760 ohm | 594, 624 ohm | 381, 362 ohm |
| c2c pair fins within 4 fF | 74 | 82 | 83 | 64 |
| cml_clock_buffer pair fins at 12 mA | 1104 | 1610 | 1286 | 842 |
| equal-fin inverter trip point | 0.337 V | 0.326 V | 0.324 V | 0.351 V |
| clock_receiver fins for a loop gain of 5 at a 0.34 V trip | 21 | 31 | 30 | 15 |

Note that the pull-up and pull-down devices of a leg match within 1 % at tt but differ by 11 % at ss_hot and by 5 % at ss_cold and ff_cold, in opposite directions. The level trim that moves pull-up against pull-down strength has to cover this. At ff_cold the c2c input pair would exceed 4 fF above 64 fins, because the gate capacitance per fin at the same bias is higher there. The receiver row keeps the tt trip point of 0.34 V at every corner, so it shows the spread of gm rather than a size for that corner.

## Facts for other blocks

- An `m=` on an X line is ignored by ngspice-45 with the OSDI model. A subcircuit instance with `m=3` draws the current of one copy. An `m=` on the N device line itself does work. Scale with nfin, or place the instances one by one.
- In a `.control` DC sweep, OSDI operating-point values such as `@n1[gm]` are stored per point only when they are named in a `save` line beforehand. Without it, the vector holds the last operating point.

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
