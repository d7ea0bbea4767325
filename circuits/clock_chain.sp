* clock_chain
* Two inverting stages, so out follows in.
.subckt clock_chain in out vdd vss

* first stage
Ndown1 mid in vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 0.5 fF input, the converter's output stage drives it at fan-out 2
Nup1 mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal fins put the trip point near vdd/2

* second stage
Ndown2 out mid vss vss nmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 3.9 times the first stage, the square root of 7.5 fF of pins over the 0.5 fF input
Nup2 out mid vdd vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ equal fins put the trip point near vdd/2

* wire loads
Cw_mid mid vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends clock_chain
