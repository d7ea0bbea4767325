* c2c_tap_load
.subckt c2c_tap_load inp inn vdd vss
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

* wire loads
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_xp xp vss {0.15f*wire_scale*cap_scale}
Cw_xn xn vss {0.15f*wire_scale*cap_scale}
.ends c2c_tap_load
