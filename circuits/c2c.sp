* c2c
.subckt c2c inp inn outp outn vdd vss
.param rtail=640

* input pair
Nip xn inp tail vss nmos_lvt nfin=48 l=21n asej={48*1e-15} adej={48*1e-15} psej={48*0.13u} pdej={48*0.13u} $ 2.2 fF of gate per input, offset 5 mV sigma from 25 mV/sqrt(48) on each side
Nin xp inn tail vss nmos_lvt nfin=48 l=21n asej={48*1e-15} adej={48*1e-15} psej={48*0.13u} pdej={48*0.13u} $ matches Nip
Rtail tail vss {rtail*res_scale} $ about 0.14 mA a side at the crossing with the tail near 0.18 V

* pmos loads
Nloadp xp xp vdd vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ diode sets the output common mode near the inverter trip point at 0.15 mA a side
Nloadn xn xn vdd vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ matches Nloadp
Ncrossp xp xn vdd vdd pmos_lvt nfin=10 l=21n asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ cross pair below the diode width, so gain rises without hysteresis
Ncrossn xn xp vdd vdd pmos_lvt nfin=10 l=21n asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ matches Ncrossp

* first inverters
Ndown1p yp xp vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ held at its trip point this stage gave 0.30 ps rms at ss_hot with 2 fins and gives 0.20 ps with 4
Nup1p yp xp vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal fins put the trip point near vdd/2
Ndown1n yn xn vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches Ndown1p
Nup1n yn xn vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches Nup1p

* output inverters
Ndown2p outp yp vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ drives the 0.5 fF chain input at fan-out 2
Nup2p outp yp vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal fins, the keepers below set the crossing
Ndown2n outn yn vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches Ndown2p
Nup2n outn yn vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches Ndown2p

* output keepers
* Keepers as strong as the output inverters make outp and outn cross together. With weaker ones outp rose 1 to 3 ps before outn fell, which shows up directly as quadrature error.
Nkeepdownp outp outn vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal to the output inverter
Nkeepupp outp outn vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal to the output inverter
Nkeepdownn outn outp vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches Nkeepdownp
Nkeepupn outn outp vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches Nkeepupp

* wire loads
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_xp xp vss {0.15f*wire_scale*cap_scale}
Cw_xn xn vss {0.15f*wire_scale*cap_scale}
Cw_yp yp vss {0.15f*wire_scale*cap_scale}
Cw_yn yn vss {0.15f*wire_scale*cap_scale}
Cw_outp outp vss {0.15f*wire_scale*cap_scale}
Cw_outn outn vss {0.15f*wire_scale*cap_scale}
.ends c2c
