* cml_clock_buffer
.subckt cml_clock_buffer inp inn outp outn vdd vss
.param rload=30 rref=330

* load resistors
* Keep rload well under the 60 ohm limit because the line and its 16 taps already give a 36 ps far-end edge from an ideal driver.
Rlp vdd outp {rload*res_scale} $ 30 ohm, the far-end edge falls only slowly below this
Rln vdd outn {rload*res_scale} $ matches Rlp

* input pair
Np outn inp tail vss nmos_lvt nfin=1145 l=21n asej={1145*1e-15} adej={1145*1e-15} psej={1145*0.13u} pdej={1145*0.13u} $ 12 mA through one side at about 11 uA per fin, input high 0.55 V over a 0.13 V tail node
Nn outp inn tail vss nmos_lvt nfin=1145 l=21n asej={1145*1e-15} adej={1145*1e-15} psej={1145*0.13u} pdej={1145*0.13u} $ matches Np

* tail mirror
Ntail tail bias vss vss nmos_lvt nfin=1336 l=21n asej={1336*1e-15} adej={1336*1e-15} psej={1336*0.13u} pdej={1336*0.13u} $ 20 times Nref, the extra width makes up for the 0.13 V drain against the diode's 0.42 V
Nref bias bias vss vss nmos_lvt nfin=67 l=21n asej={67*1e-15} adej={67*1e-15} psej={67*0.13u} pdej={67*0.13u} $ 12 uA per fin at 0.42 V, so rref sets the current

* reference resistor
* The tail current is (vdd - Vgs)/rref, so the swing is a ratio of resistors and does not move with res_scale.
Rref vdd bias {rref*res_scale} $ 0.36 V of swing at tt, leaving 0.30 V at ss_hot

* wire loads
Cw_outp outp vss {0.15f*wire_scale*cap_scale}
Cw_outn outn vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_bias bias vss {0.15f*wire_scale*cap_scale}
.ends cml_clock_buffer
