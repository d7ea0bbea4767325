* c2c_tap_load
.subckt c2c_tap_load inp inn vdd vss
.param rtail=640 rside=2430 rbridge=20k

* input pair
Nip xn inp tail vss nmos_lvt nfin=48 l=21n asej={48*1e-15} adej={48*1e-15} psej={48*0.13u} pdej={48*0.13u} $ same as c2c, 2.2 fF of gate per input
Nin xp inn tail vss nmos_lvt nfin=48 l=21n asej={48*1e-15} adej={48*1e-15} psej={48*0.13u} pdej={48*0.13u} $ matches Nip
Rtail tail vss {rtail*res_scale} $ same tail as c2c

* resistor loads in place of the diode and cross pair
Rsidep vdd xp {rside*res_scale} $ drains at the converter's 0.32 V at the crossing, 0.16 mA a side
Rsiden vdd xn {rside*res_scale} $ matches Rsidep
Rbridge xp xn {rbridge*res_scale} $ a full clock edge draws the converter's 1.10 fC at tt, within 6 % at ss_hot and ff_cold

* wire loads
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_xp xp vss {0.15f*wire_scale*cap_scale}
Cw_xn xn vss {0.15f*wire_scale*cap_scale}
.ends c2c_tap_load
