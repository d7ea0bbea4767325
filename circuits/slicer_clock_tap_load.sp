* Slicer clock tap load
.subckt slicer_clock_tap_load in vdd vss
Nip n1 in vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ same as the slicer clock buffer input stage
Nin n1 in vss vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ same as the slicer clock buffer input stage
Cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
.ends slicer_clock_tap_load
