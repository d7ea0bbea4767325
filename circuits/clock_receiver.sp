* Forwarded clock receiver
.subckt clock_receiver in out vdd vss

* input coupling
* The coupling corner sits near 450 MHz, so the 4 GHz clock passes and the bias settles within 1 ns of power-up.
Cc in a {100f*cap_scale}
Rin a g {2.5k*res_scale}

* self-biased amplifier
Rf out g {6k*res_scale}
Np out g vdd vdd pmos_lvt l=21n nfin=24 asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ loop gain near 5 into Rf and the RC-CR pair at 4 GHz
Nn out g vss vss nmos_lvt l=21n nfin=24 asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ equal to the PMOS so the trip matches the RC-CR limiters

* wire loads
Cw_a a vss {0.15f*wire_scale*cap_scale}
Cw_g g vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends clock_receiver
