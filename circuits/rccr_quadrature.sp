* RC-CR quadrature splitter
.subckt rccr_quadrature in i q vdd vss

* bias replica for the CR branch
Nbp vm vm vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same P to N ratio as the limiters, so vm sits at their trip
Nbn vm vm vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same P to N ratio as the limiters
Cbias vm vss {200f*cap_scale}

* lagging RC branch
Rrc in lag {4k*res_scale}
Crc lag vss {9.95f*cap_scale}

* leading CR branch
Ccr in lead {9.95f*cap_scale}
Rcr lead vm {4k*res_scale}

* limiting chain to q
Nq1p q1 lag vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ smallest stage keeps its gate load a few percent of the 10 fF branch cap
Nq1n q1 lag vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ equal to the PMOS, trip at vm
Nq2p q2 q1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ taper of 2
Nq2n q2 q1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ taper of 2
Nq3p q q2 vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ drives the phase trim input
Nq3n q q2 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ drives the phase trim input

* limiting chain to i
Ni1p i1 lead vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ matches the q chain
Ni1n i1 lead vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ matches the q chain
Ni2p i2 i1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches the q chain
Ni2n i2 i1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches the q chain
Ni3p i i2 vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the q chain
Ni3n i i2 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the q chain

* wire loads
Cw_vm vm vss {0.15f*wire_scale*cap_scale}
Cw_lag lag vss {0.15f*wire_scale*cap_scale}
Cw_lead lead vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
Cw_q2 q2 vss {0.15f*wire_scale*cap_scale}
Cw_q q vss {0.15f*wire_scale*cap_scale}
Cw_i1 i1 vss {0.15f*wire_scale*cap_scale}
Cw_i2 i2 vss {0.15f*wire_scale*cap_scale}
Cw_i i vss {0.15f*wire_scale*cap_scale}
.ends rccr_quadrature
