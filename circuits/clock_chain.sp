* clock_chain
* Two inverting stages, so out follows in.
.subckt clock_chain in out vdd vss

* first stage
Ndown1 mid in vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 0.5 fF input, the converter's output stage drives it at fan-out 2
Nup1 mid in vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal fins put the trip point near vdd/2

* second stage
Ndown2 out mid vss vss nmos_lvt nfin=13 l=21n asej={13*1e-15} adej={13*1e-15} psej={13*0.13u} pdej={13*0.13u} $ 3.2 times the first stage, the square root of 5.2 fF of pins over the 0.5 fF input
Nup2 out mid vdd vdd pmos_lvt nfin=13 l=21n asej={13*1e-15} adej={13*1e-15} psej={13*0.13u} pdej={13*0.13u} $ equal fins, which put the pin rise within 0.1 ps of the other phase's fall

* wire loads
Cw_mid mid vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends clock_chain
