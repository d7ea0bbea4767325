* threshold_dac
.subckt threshold_dac c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 th0 th1 th2 vdd vss
.param r=3k rswitch=22 cout=200f

* The output's source resistance is 0.73 R (2.2 kohm), so cout settles with a 0.44 ns time constant at tt.
* The two slicers on an output move charge on and off it at every clock edge, and 200 fF holds the
* resulting shift at their decisions near 0.6 mV. rswitch sits a little above the 20 ohm switch at tt,
* which centres the major-carry error between ss_hot and ff_cold.

* bit driver, the second inverter is the ladder switch
.subckt dac_bit c arm vdd vss
Npn cb c vss vss nmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ static, 8 fins set the 628 switch fins within about 100 ps of a start from zero
Npp cb c vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Npn
Nsn arm cb vss vss nmos_lvt nfin=267 l=21n asej={267*1e-15} adej={267*1e-15} psej={267*0.13u} pdej={267*0.13u} $ 20 ohm at tt, a third of a percent of the 6 kohm arm, so the switch spread moves the major carry by about 0.1 LSB
Nsp arm cb vdd vdd pmos_lvt nfin=361 l=21n asej={361*1e-15} adej={361*1e-15} psej={361*0.13u} pdej={361*0.13u} $ 20 ohm at tt like Nsn
Cw_cb cb vss {0.15f*wire_scale*cap_scale}
Cw_arm arm vss {0.15f*wire_scale*cap_scale}
.ends dac_bit

* one output
.subckt dac_ladder c0 c1 c2 c3 c4 c5 c6 c7 c8 th vdd vss

* switches
Xbit0 c0 arm0 vdd vss dac_bit
Xbit1 c1 arm1 vdd vss dac_bit
Xbit2 c2 arm2 vdd vss dac_bit
Xbit3 c3 arm3 vdd vss dac_bit
Xbit4 c4 arm4 vdd vss dac_bit
Xbit5 c5 arm5 vdd vss dac_bit
Xbit6 c6 arm6 vdd vss dac_bit
Xbit7 c7 arm7 vdd vss dac_bit
Xbit8 c8 arm8 vdd vss dac_bit

* arms, each short of 2R by the switch resistance
Rarm0 arm0 tap0 {(2*r-rswitch)*res_scale}
Rarm1 arm1 tap1 {(2*r-rswitch)*res_scale}
Rarm2 arm2 tap2 {(2*r-rswitch)*res_scale}
Rarm3 arm3 tap3 {(2*r-rswitch)*res_scale}
Rarm4 arm4 tap4 {(2*r-rswitch)*res_scale}
Rarm5 arm5 tap5 {(2*r-rswitch)*res_scale}
Rarm6 arm6 tap6 {(2*r-rswitch)*res_scale}
Rarm7 arm7 tap7 {(2*r-rswitch)*res_scale}
Rarm8 arm8 th {(2*r-rswitch)*res_scale}

* series resistors and termination
Rser0 tap0 tap1 {r*res_scale}
Rser1 tap1 tap2 {r*res_scale}
Rser2 tap2 tap3 {r*res_scale}
Rser3 tap3 tap4 {r*res_scale}
Rser4 tap4 tap5 {r*res_scale}
Rser5 tap5 tap6 {r*res_scale}
Rser6 tap6 tap7 {r*res_scale}
Rser7 tap7 th {r*res_scale}
Rterm tap0 vss {2*r*res_scale}

* The load of 512/188 R scales the span to 512/700 of vdd, so a step is vdd/700.
Rload th vss {r*512/188*res_scale}

* kickback reservoir
Cout th vss {cout*cap_scale}

* wire loads
Cw_tap0 tap0 vss {0.15f*wire_scale*cap_scale}
Cw_tap1 tap1 vss {0.15f*wire_scale*cap_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale*cap_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale*cap_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale*cap_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale*cap_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale*cap_scale}
Cw_tap7 tap7 vss {0.15f*wire_scale*cap_scale}
Cw_th th vss {0.15f*wire_scale*cap_scale}
.ends dac_ladder

* outputs
Xout0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 th0 vdd vss dac_ladder
Xout1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 th1 vdd vss dac_ladder
Xout2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 th2 vdd vss dac_ladder
.ends threshold_dac
