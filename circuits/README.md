# Gorva circuits

Every leaf block is one hand-written SPICE subcircuit in a file of its own name. The levels above the leaves (tx_lane, rx_lane, clock_tree, lane) are SPICE files that the benches include. Benches never copy a block; they include the file.

## Netlist rules

- Devices are `nmos_lvt` and `pmos_lvt` from the kit's BSIM-CMG model. Instance names begin with N, the gate length is `l=21n`, and the width is given as `nfin`.
- Every device carries junction areas scaled by its fin count K: `asej={K*1e-15} adej={K*1e-15} psej={K*0.13u} pdej={K*0.13u}`.
- Every device has the reason for its size in a short comment on the same line, after ` $ `.
- Every internal net and every output port carries an estimated wire load, `Cw_NET NET vss {0.15f*wire_scale*cap_scale}`. Input ports carry none, because the block that drives them already loads the net.
- Resistors are `{R*res_scale}` and capacitors `{C*cap_scale}`. The kit has no resistor or capacitor device, so these are ideal elements with the corner spread.
- No behavioural element stands in a block: no B, E, F, G or H source, no switch, no XSPICE model and no ideal delay.
- The file holds the subcircuit and nothing else: no model include, no `.param` outside the subcircuit, no analysis.
- Kit standard cells are used by name (for example `DFFHQNx1_ASAP7_75t_L`, ports VSS VDD CLK D QN). A block that uses one says so, because the cell must be listed beside it in the sign-off configuration.

The header that every run includes defines `vdd`, `res_scale`, `cap_scale` and `wire_scale` for the corner. `benches/ngrun CORNER DECK RUNDIR BLOCK...` lays out `header.spice`, `cells.spice` and `.spiceinit` exactly as the sign-off command does and runs one deck with one ngspice thread.

## Ports and pin meaning

| Block | Ports | Pin meaning |
|---|---|---|
| cml_clock_buffer | inp inn outp outn vdd vss | outp follows inp |
| clock_line | near far t01 ... t15 vss, parameter `length` (mm) | passive RC line, taps every length/16 |
| c2c | inp inn outp outn vdd vss | outp is high when inp is above inn, rail to rail |
| clock_chain | in out vdd vss | polarity is stated in the file |
| mux4 | d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss | slot i is open while phase i and phase i-1 are both high, y is the data of the open slot |
| driver_slice | post msb msb_post lsb lsb_post pad vdd vss, parameter `weight` (1 or 0.5) | post low: the legs drive msb and lsb. post high: they drive the inverse of msb_post and lsb_post |
| pad | core pin vss | 120 fF of pad and ESD |
| termination | pad vss | 50 Ω to ground |
| clock_receiver | in out vdd vss | AC coupled, linear |
| rccr_quadrature | in i q vdd vss | q lags i by a quarter period at 4 GHz |
| rx_phase_interpolator | i q out code0 ... code6 rst vdd vss | 128 codes over the 250 ps period (code6 and code5 pick the quadrant), delay rises with the code, i and q loaded equally, drives the receive spine. rst high shorts the mixing nodes, at start-up and after a code change |
| slicer_clock_buffer | in clk clkb rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3 vdd vss | see below. duty3..duty0 is the receive duty trim, 8 is no trim, and a higher code lengthens the high time of clk |
| rx_retimer | d ck ckb q0 q1 vdd vss | q0 takes d on the rise of ck, q1 on the rise of ckb, each flip-flop with its own local clock complement |
| threshold_dac | c0_0 ... c0_8 c1_0 ... c1_8 c2_0 ... c2_8 th0 th1 th2 vdd vss | three 9-bit R-2R ladders, th_k = code_k x vdd/700 |
| strongarm_slicer | in ref clk trim1 ... trim3 trimb0 ... trimb3 unit1 ... unit3 unitb1 ... unitb3 cal q qb vdd vss | decides on the rise of clk, q high when in is above ref. The trim pins come decoded from the register (bits 1 to 3, complements of bits 0 to 3, and bits 4 and 5 as three thermometer units with complements), code 32 is the centre. cal high ties the input to ref |

## Symbols and levels

The driver is binary weighted, so the MSB plane carries the Gray MSB and the LSB plane carries the exclusive OR of the two Gray bits. The four levels at the far end are 0, 1/6, 1/3 and 1/2 of VDD.

## Receive clocking

The even slicers decide on the rise of clk and the odd slicers on the rise of clkb, both at 4 GHz. rck0 and rck1 are 2 GHz. The even group's retimer is clocked by rck0 and rck0b, whose rises come 125 ps after the even decisions. The odd group's retimer is clocked by rck1 and rck1b, 125 ps after the odd decisions.
