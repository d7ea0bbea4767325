* threshold_dac
.subckt threshold_dac c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 th0 th1 th2 vdd vss
.param rcoarse=1k rfine=100k cout=1p

* switch cells, sized by the fins parameter of each instance
.subckt dac_sw_n a y g gb vdd vss fins=2
N1 a g y vss nmos_lvt nfin={fins} l=21n asej={fins*1e-15} adej={fins*1e-15} psej={fins*0.13u} pdej={fins*0.13u} $ fins from the instance, 8 in the coarse trees and 2 in the fine tree
.ends dac_sw_n

.subckt dac_sw_p a y g gb vdd vss fins=2
N1 a gb y vdd pmos_lvt nfin={fins} l=21n asej={fins*1e-15} adej={fins*1e-15} psej={fins*0.13u} pdej={fins*0.13u} $ fins from the instance, 8 in the coarse trees and 2 in the fine tree
.ends dac_sw_p

.subckt dac_sw_tg a y g gb vdd vss fins=2
N1 a g y vss nmos_lvt nfin={fins} l=21n asej={fins*1e-15} adej={fins*1e-15} psej={fins*0.13u} pdej={fins*0.13u} $ fins from the instance, 8 in the coarse trees and 2 in the fine tree
N2 a gb y vdd pmos_lvt nfin={fins} l=21n asej={fins*1e-15} adej={fins*1e-15} psej={fins*0.13u} pdej={fins*0.13u} $ fins from the instance, 8 in the coarse trees and 2 in the fine tree
.ends dac_sw_tg

.subckt dac_inv a y vdd vss
N1 y a vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code bit, smallest device
N2 y a vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code bit, smallest device
.ends dac_inv

* one output: coarse pair of trees, fine sub-string, fine tree
.subckt dac_output c0 c1 c2 c3 c4 c5 c6 c7 c8 s00 s01 s02 s03 s04 s05 s06 s07 s08 s09 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 th vdd vss

* complement the code bits
Xinv0 c0 c0b vdd vss dac_inv
Xinv1 c1 c1b vdd vss dac_inv
Xinv2 c2 c2b vdd vss dac_inv
Xinv3 c3 c3b vdd vss dac_inv
Xinv4 c4 c4b vdd vss dac_inv
Xinv5 c5 c5b vdd vss dac_inv
Xinv6 c6 c6b vdd vss dac_inv
Xinv7 c7 c7b vdd vss dac_inv
Xinv8 c8 c8b vdd vss dac_inv

* low end of the segment, 8 fins so five levels stay near 20 kohm at ss_cold against 100 kohm fine resistors
Xlo1_0 s00 lo1_0 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_1 s01 lo1_0 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_2 s02 lo1_1 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_3 s03 lo1_1 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_4 s04 lo1_2 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_5 s05 lo1_2 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_6 s06 lo1_3 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_7 s07 lo1_3 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_8 s08 lo1_4 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_9 s09 lo1_4 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_10 s10 lo1_5 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_11 s11 lo1_5 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_12 s12 lo1_6 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_13 s13 lo1_6 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_14 s14 lo1_7 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_15 s15 lo1_7 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_16 s16 lo1_8 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_17 s17 lo1_8 c4 c4b vdd vss dac_sw_n fins=8
Xlo1_18 s18 lo1_9 c4b c4 vdd vss dac_sw_n fins=8
Xlo1_19 s19 lo1_9 c4 c4b vdd vss dac_sw_tg fins=8
Xlo1_20 s20 lo1_10 c4b c4 vdd vss dac_sw_tg fins=8
Xlo1_21 s21 lo1_10 c4 c4b vdd vss dac_sw_tg fins=8
Xlo1_22 s22 lo1_11 c4b c4 vdd vss dac_sw_tg fins=8
Xlo1_23 s23 lo1_11 c4 c4b vdd vss dac_sw_tg fins=8
Xlo1_24 s24 lo1_12 c4b c4 vdd vss dac_sw_tg fins=8
Xlo1_25 s25 lo1_12 c4 c4b vdd vss dac_sw_p fins=8
Xlo1_26 s26 lo1_13 c4b c4 vdd vss dac_sw_p fins=8
Xlo1_27 s27 lo1_13 c4 c4b vdd vss dac_sw_p fins=8
Xlo1_28 s28 lo1_14 c4b c4 vdd vss dac_sw_p fins=8
Xlo1_29 s29 lo1_14 c4 c4b vdd vss dac_sw_p fins=8
Xlo1_30 s30 lo1_15 c4b c4 vdd vss dac_sw_p fins=8
Xlo1_31 s31 lo1_15 c4 c4b vdd vss dac_sw_p fins=8
Xlo2_0 lo1_0 lo2_0 c5b c5 vdd vss dac_sw_n fins=8
Xlo2_1 lo1_1 lo2_0 c5 c5b vdd vss dac_sw_n fins=8
Xlo2_2 lo1_2 lo2_1 c5b c5 vdd vss dac_sw_n fins=8
Xlo2_3 lo1_3 lo2_1 c5 c5b vdd vss dac_sw_n fins=8
Xlo2_4 lo1_4 lo2_2 c5b c5 vdd vss dac_sw_n fins=8
Xlo2_5 lo1_5 lo2_2 c5 c5b vdd vss dac_sw_n fins=8
Xlo2_6 lo1_6 lo2_3 c5b c5 vdd vss dac_sw_n fins=8
Xlo2_7 lo1_7 lo2_3 c5 c5b vdd vss dac_sw_n fins=8
Xlo2_8 lo1_8 lo2_4 c5b c5 vdd vss dac_sw_n fins=8
Xlo2_9 lo1_9 lo2_4 c5 c5b vdd vss dac_sw_tg fins=8
Xlo2_10 lo1_10 lo2_5 c5b c5 vdd vss dac_sw_tg fins=8
Xlo2_11 lo1_11 lo2_5 c5 c5b vdd vss dac_sw_tg fins=8
Xlo2_12 lo1_12 lo2_6 c5b c5 vdd vss dac_sw_tg fins=8
Xlo2_13 lo1_13 lo2_6 c5 c5b vdd vss dac_sw_p fins=8
Xlo2_14 lo1_14 lo2_7 c5b c5 vdd vss dac_sw_p fins=8
Xlo2_15 lo1_15 lo2_7 c5 c5b vdd vss dac_sw_p fins=8
Xlo3_0 lo2_0 lo3_0 c6b c6 vdd vss dac_sw_n fins=8
Xlo3_1 lo2_1 lo3_0 c6 c6b vdd vss dac_sw_n fins=8
Xlo3_2 lo2_2 lo3_1 c6b c6 vdd vss dac_sw_n fins=8
Xlo3_3 lo2_3 lo3_1 c6 c6b vdd vss dac_sw_n fins=8
Xlo3_4 lo2_4 lo3_2 c6b c6 vdd vss dac_sw_tg fins=8
Xlo3_5 lo2_5 lo3_2 c6 c6b vdd vss dac_sw_tg fins=8
Xlo3_6 lo2_6 lo3_3 c6b c6 vdd vss dac_sw_tg fins=8
Xlo3_7 lo2_7 lo3_3 c6 c6b vdd vss dac_sw_p fins=8
Xlo4_0 lo3_0 lo4_0 c7b c7 vdd vss dac_sw_n fins=8
Xlo4_1 lo3_1 lo4_0 c7 c7b vdd vss dac_sw_n fins=8
Xlo4_2 lo3_2 lo4_1 c7b c7 vdd vss dac_sw_tg fins=8
Xlo4_3 lo3_3 lo4_1 c7 c7b vdd vss dac_sw_tg fins=8
Xlo5_0 lo4_0 bot c8b c8 vdd vss dac_sw_n fins=8
Xlo5_1 lo4_1 bot c8 c8b vdd vss dac_sw_tg fins=8

* high end of the segment, sized as the low end
Xhi1_0 s01 hi1_0 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_1 s02 hi1_0 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_2 s03 hi1_1 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_3 s04 hi1_1 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_4 s05 hi1_2 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_5 s06 hi1_2 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_6 s07 hi1_3 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_7 s08 hi1_3 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_8 s09 hi1_4 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_9 s10 hi1_4 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_10 s11 hi1_5 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_11 s12 hi1_5 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_12 s13 hi1_6 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_13 s14 hi1_6 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_14 s15 hi1_7 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_15 s16 hi1_7 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_16 s17 hi1_8 c4b c4 vdd vss dac_sw_n fins=8
Xhi1_17 s18 hi1_8 c4 c4b vdd vss dac_sw_n fins=8
Xhi1_18 s19 hi1_9 c4b c4 vdd vss dac_sw_tg fins=8
Xhi1_19 s20 hi1_9 c4 c4b vdd vss dac_sw_tg fins=8
Xhi1_20 s21 hi1_10 c4b c4 vdd vss dac_sw_tg fins=8
Xhi1_21 s22 hi1_10 c4 c4b vdd vss dac_sw_tg fins=8
Xhi1_22 s23 hi1_11 c4b c4 vdd vss dac_sw_tg fins=8
Xhi1_23 s24 hi1_11 c4 c4b vdd vss dac_sw_tg fins=8
Xhi1_24 s25 hi1_12 c4b c4 vdd vss dac_sw_p fins=8
Xhi1_25 s26 hi1_12 c4 c4b vdd vss dac_sw_p fins=8
Xhi1_26 s27 hi1_13 c4b c4 vdd vss dac_sw_p fins=8
Xhi1_27 s28 hi1_13 c4 c4b vdd vss dac_sw_p fins=8
Xhi1_28 s29 hi1_14 c4b c4 vdd vss dac_sw_p fins=8
Xhi1_29 s30 hi1_14 c4 c4b vdd vss dac_sw_p fins=8
Xhi1_30 s31 hi1_15 c4b c4 vdd vss dac_sw_p fins=8
Xhi1_31 s32 hi1_15 c4 c4b vdd vss dac_sw_p fins=8
Xhi2_0 hi1_0 hi2_0 c5b c5 vdd vss dac_sw_n fins=8
Xhi2_1 hi1_1 hi2_0 c5 c5b vdd vss dac_sw_n fins=8
Xhi2_2 hi1_2 hi2_1 c5b c5 vdd vss dac_sw_n fins=8
Xhi2_3 hi1_3 hi2_1 c5 c5b vdd vss dac_sw_n fins=8
Xhi2_4 hi1_4 hi2_2 c5b c5 vdd vss dac_sw_n fins=8
Xhi2_5 hi1_5 hi2_2 c5 c5b vdd vss dac_sw_n fins=8
Xhi2_6 hi1_6 hi2_3 c5b c5 vdd vss dac_sw_n fins=8
Xhi2_7 hi1_7 hi2_3 c5 c5b vdd vss dac_sw_n fins=8
Xhi2_8 hi1_8 hi2_4 c5b c5 vdd vss dac_sw_n fins=8
Xhi2_9 hi1_9 hi2_4 c5 c5b vdd vss dac_sw_tg fins=8
Xhi2_10 hi1_10 hi2_5 c5b c5 vdd vss dac_sw_tg fins=8
Xhi2_11 hi1_11 hi2_5 c5 c5b vdd vss dac_sw_tg fins=8
Xhi2_12 hi1_12 hi2_6 c5b c5 vdd vss dac_sw_p fins=8
Xhi2_13 hi1_13 hi2_6 c5 c5b vdd vss dac_sw_p fins=8
Xhi2_14 hi1_14 hi2_7 c5b c5 vdd vss dac_sw_p fins=8
Xhi2_15 hi1_15 hi2_7 c5 c5b vdd vss dac_sw_p fins=8
Xhi3_0 hi2_0 hi3_0 c6b c6 vdd vss dac_sw_n fins=8
Xhi3_1 hi2_1 hi3_0 c6 c6b vdd vss dac_sw_n fins=8
Xhi3_2 hi2_2 hi3_1 c6b c6 vdd vss dac_sw_n fins=8
Xhi3_3 hi2_3 hi3_1 c6 c6b vdd vss dac_sw_n fins=8
Xhi3_4 hi2_4 hi3_2 c6b c6 vdd vss dac_sw_tg fins=8
Xhi3_5 hi2_5 hi3_2 c6 c6b vdd vss dac_sw_tg fins=8
Xhi3_6 hi2_6 hi3_3 c6b c6 vdd vss dac_sw_p fins=8
Xhi3_7 hi2_7 hi3_3 c6 c6b vdd vss dac_sw_p fins=8
Xhi4_0 hi3_0 hi4_0 c7b c7 vdd vss dac_sw_n fins=8
Xhi4_1 hi3_1 hi4_0 c7 c7b vdd vss dac_sw_n fins=8
Xhi4_2 hi3_2 hi4_1 c7b c7 vdd vss dac_sw_tg fins=8
Xhi4_3 hi3_3 hi4_1 c7 c7b vdd vss dac_sw_p fins=8
Xhi5_0 hi4_0 top c8b c8 vdd vss dac_sw_n fins=8
Xhi5_1 hi4_1 top c8 c8b vdd vss dac_sw_tg fins=8

* fine sub-string
Rf00 bot t01 {rfine*res_scale}
Rf01 t01 t02 {rfine*res_scale}
Rf02 t02 t03 {rfine*res_scale}
Rf03 t03 t04 {rfine*res_scale}
Rf04 t04 t05 {rfine*res_scale}
Rf05 t05 t06 {rfine*res_scale}
Rf06 t06 t07 {rfine*res_scale}
Rf07 t07 t08 {rfine*res_scale}
Rf08 t08 t09 {rfine*res_scale}
Rf09 t09 t10 {rfine*res_scale}
Rf10 t10 t11 {rfine*res_scale}
Rf11 t11 t12 {rfine*res_scale}
Rf12 t12 t13 {rfine*res_scale}
Rf13 t13 t14 {rfine*res_scale}
Rf14 t14 t15 {rfine*res_scale}
Rf15 t15 top {rfine*res_scale}

* fine tree, transmission gates because a tap can sit anywhere from 0 to 0.54 V
Xf1_0 bot f1_0 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_1 t01 f1_0 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_2 t02 f1_1 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_3 t03 f1_1 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_4 t04 f1_2 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_5 t05 f1_2 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_6 t06 f1_3 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_7 t07 f1_3 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_8 t08 f1_4 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_9 t09 f1_4 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_10 t10 f1_5 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_11 t11 f1_5 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_12 t12 f1_6 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_13 t13 f1_6 c0 c0b vdd vss dac_sw_tg fins=2
Xf1_14 t14 f1_7 c0b c0 vdd vss dac_sw_tg fins=2
Xf1_15 t15 f1_7 c0 c0b vdd vss dac_sw_tg fins=2
Xf2_0 f1_0 f2_0 c1b c1 vdd vss dac_sw_tg fins=2
Xf2_1 f1_1 f2_0 c1 c1b vdd vss dac_sw_tg fins=2
Xf2_2 f1_2 f2_1 c1b c1 vdd vss dac_sw_tg fins=2
Xf2_3 f1_3 f2_1 c1 c1b vdd vss dac_sw_tg fins=2
Xf2_4 f1_4 f2_2 c1b c1 vdd vss dac_sw_tg fins=2
Xf2_5 f1_5 f2_2 c1 c1b vdd vss dac_sw_tg fins=2
Xf2_6 f1_6 f2_3 c1b c1 vdd vss dac_sw_tg fins=2
Xf2_7 f1_7 f2_3 c1 c1b vdd vss dac_sw_tg fins=2
Xf3_0 f2_0 f3_0 c2b c2 vdd vss dac_sw_tg fins=2
Xf3_1 f2_1 f3_0 c2 c2b vdd vss dac_sw_tg fins=2
Xf3_2 f2_2 f3_1 c2b c2 vdd vss dac_sw_tg fins=2
Xf3_3 f2_3 f3_1 c2 c2b vdd vss dac_sw_tg fins=2
Xf4_0 f3_0 th c3b c3 vdd vss dac_sw_tg fins=2
Xf4_1 f3_1 th c3 c3b vdd vss dac_sw_tg fins=2

* kickback reservoir, 1 pF because 100 fF let two slicers move the threshold by several mV
Cout th vss {cout*cap_scale}

* wire loads
Cw_c0b c0b vss {0.15f*wire_scale*cap_scale}
Cw_c1b c1b vss {0.15f*wire_scale*cap_scale}
Cw_c2b c2b vss {0.15f*wire_scale*cap_scale}
Cw_c3b c3b vss {0.15f*wire_scale*cap_scale}
Cw_c4b c4b vss {0.15f*wire_scale*cap_scale}
Cw_c5b c5b vss {0.15f*wire_scale*cap_scale}
Cw_c6b c6b vss {0.15f*wire_scale*cap_scale}
Cw_c7b c7b vss {0.15f*wire_scale*cap_scale}
Cw_c8b c8b vss {0.15f*wire_scale*cap_scale}
Cw_lo1_0 lo1_0 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_1 lo1_1 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_2 lo1_2 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_3 lo1_3 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_4 lo1_4 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_5 lo1_5 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_6 lo1_6 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_7 lo1_7 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_8 lo1_8 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_9 lo1_9 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_10 lo1_10 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_11 lo1_11 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_12 lo1_12 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_13 lo1_13 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_14 lo1_14 vss {0.15f*wire_scale*cap_scale}
Cw_lo1_15 lo1_15 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_0 lo2_0 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_1 lo2_1 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_2 lo2_2 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_3 lo2_3 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_4 lo2_4 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_5 lo2_5 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_6 lo2_6 vss {0.15f*wire_scale*cap_scale}
Cw_lo2_7 lo2_7 vss {0.15f*wire_scale*cap_scale}
Cw_lo3_0 lo3_0 vss {0.15f*wire_scale*cap_scale}
Cw_lo3_1 lo3_1 vss {0.15f*wire_scale*cap_scale}
Cw_lo3_2 lo3_2 vss {0.15f*wire_scale*cap_scale}
Cw_lo3_3 lo3_3 vss {0.15f*wire_scale*cap_scale}
Cw_lo4_0 lo4_0 vss {0.15f*wire_scale*cap_scale}
Cw_lo4_1 lo4_1 vss {0.15f*wire_scale*cap_scale}
Cw_bot bot vss {0.15f*wire_scale*cap_scale}
Cw_hi1_0 hi1_0 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_1 hi1_1 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_2 hi1_2 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_3 hi1_3 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_4 hi1_4 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_5 hi1_5 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_6 hi1_6 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_7 hi1_7 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_8 hi1_8 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_9 hi1_9 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_10 hi1_10 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_11 hi1_11 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_12 hi1_12 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_13 hi1_13 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_14 hi1_14 vss {0.15f*wire_scale*cap_scale}
Cw_hi1_15 hi1_15 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_0 hi2_0 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_1 hi2_1 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_2 hi2_2 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_3 hi2_3 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_4 hi2_4 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_5 hi2_5 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_6 hi2_6 vss {0.15f*wire_scale*cap_scale}
Cw_hi2_7 hi2_7 vss {0.15f*wire_scale*cap_scale}
Cw_hi3_0 hi3_0 vss {0.15f*wire_scale*cap_scale}
Cw_hi3_1 hi3_1 vss {0.15f*wire_scale*cap_scale}
Cw_hi3_2 hi3_2 vss {0.15f*wire_scale*cap_scale}
Cw_hi3_3 hi3_3 vss {0.15f*wire_scale*cap_scale}
Cw_hi4_0 hi4_0 vss {0.15f*wire_scale*cap_scale}
Cw_hi4_1 hi4_1 vss {0.15f*wire_scale*cap_scale}
Cw_top top vss {0.15f*wire_scale*cap_scale}
Cw_t01 t01 vss {0.15f*wire_scale*cap_scale}
Cw_t02 t02 vss {0.15f*wire_scale*cap_scale}
Cw_t03 t03 vss {0.15f*wire_scale*cap_scale}
Cw_t04 t04 vss {0.15f*wire_scale*cap_scale}
Cw_t05 t05 vss {0.15f*wire_scale*cap_scale}
Cw_t06 t06 vss {0.15f*wire_scale*cap_scale}
Cw_t07 t07 vss {0.15f*wire_scale*cap_scale}
Cw_t08 t08 vss {0.15f*wire_scale*cap_scale}
Cw_t09 t09 vss {0.15f*wire_scale*cap_scale}
Cw_t10 t10 vss {0.15f*wire_scale*cap_scale}
Cw_t11 t11 vss {0.15f*wire_scale*cap_scale}
Cw_t12 t12 vss {0.15f*wire_scale*cap_scale}
Cw_t13 t13 vss {0.15f*wire_scale*cap_scale}
Cw_t14 t14 vss {0.15f*wire_scale*cap_scale}
Cw_t15 t15 vss {0.15f*wire_scale*cap_scale}
Cw_f1_0 f1_0 vss {0.15f*wire_scale*cap_scale}
Cw_f1_1 f1_1 vss {0.15f*wire_scale*cap_scale}
Cw_f1_2 f1_2 vss {0.15f*wire_scale*cap_scale}
Cw_f1_3 f1_3 vss {0.15f*wire_scale*cap_scale}
Cw_f1_4 f1_4 vss {0.15f*wire_scale*cap_scale}
Cw_f1_5 f1_5 vss {0.15f*wire_scale*cap_scale}
Cw_f1_6 f1_6 vss {0.15f*wire_scale*cap_scale}
Cw_f1_7 f1_7 vss {0.15f*wire_scale*cap_scale}
Cw_f2_0 f2_0 vss {0.15f*wire_scale*cap_scale}
Cw_f2_1 f2_1 vss {0.15f*wire_scale*cap_scale}
Cw_f2_2 f2_2 vss {0.15f*wire_scale*cap_scale}
Cw_f2_3 f2_3 vss {0.15f*wire_scale*cap_scale}
Cw_f3_0 f3_0 vss {0.15f*wire_scale*cap_scale}
Cw_f3_1 f3_1 vss {0.15f*wire_scale*cap_scale}
Cw_th th vss {0.15f*wire_scale*cap_scale}
.ends dac_output

* coarse string, 16 mV a segment and 188 mV above the top node
Rs00 vss s01 {rcoarse*res_scale}
Rs01 s01 s02 {rcoarse*res_scale}
Rs02 s02 s03 {rcoarse*res_scale}
Rs03 s03 s04 {rcoarse*res_scale}
Rs04 s04 s05 {rcoarse*res_scale}
Rs05 s05 s06 {rcoarse*res_scale}
Rs06 s06 s07 {rcoarse*res_scale}
Rs07 s07 s08 {rcoarse*res_scale}
Rs08 s08 s09 {rcoarse*res_scale}
Rs09 s09 s10 {rcoarse*res_scale}
Rs10 s10 s11 {rcoarse*res_scale}
Rs11 s11 s12 {rcoarse*res_scale}
Rs12 s12 s13 {rcoarse*res_scale}
Rs13 s13 s14 {rcoarse*res_scale}
Rs14 s14 s15 {rcoarse*res_scale}
Rs15 s15 s16 {rcoarse*res_scale}
Rs16 s16 s17 {rcoarse*res_scale}
Rs17 s17 s18 {rcoarse*res_scale}
Rs18 s18 s19 {rcoarse*res_scale}
Rs19 s19 s20 {rcoarse*res_scale}
Rs20 s20 s21 {rcoarse*res_scale}
Rs21 s21 s22 {rcoarse*res_scale}
Rs22 s22 s23 {rcoarse*res_scale}
Rs23 s23 s24 {rcoarse*res_scale}
Rs24 s24 s25 {rcoarse*res_scale}
Rs25 s25 s26 {rcoarse*res_scale}
Rs26 s26 s27 {rcoarse*res_scale}
Rs27 s27 s28 {rcoarse*res_scale}
Rs28 s28 s29 {rcoarse*res_scale}
Rs29 s29 s30 {rcoarse*res_scale}
Rs30 s30 s31 {rcoarse*res_scale}
Rs31 s31 s32 {rcoarse*res_scale}
Rtop s32 vdd {11.75*rcoarse*res_scale}

* outputs
Xout0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 vss s01 s02 s03 s04 s05 s06 s07 s08 s09 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 th0 vdd vss dac_output
Xout1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 vss s01 s02 s03 s04 s05 s06 s07 s08 s09 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 th1 vdd vss dac_output
Xout2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 vss s01 s02 s03 s04 s05 s06 s07 s08 s09 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 th2 vdd vss dac_output

* wire loads
Cw_s01 s01 vss {0.15f*wire_scale*cap_scale}
Cw_s02 s02 vss {0.15f*wire_scale*cap_scale}
Cw_s03 s03 vss {0.15f*wire_scale*cap_scale}
Cw_s04 s04 vss {0.15f*wire_scale*cap_scale}
Cw_s05 s05 vss {0.15f*wire_scale*cap_scale}
Cw_s06 s06 vss {0.15f*wire_scale*cap_scale}
Cw_s07 s07 vss {0.15f*wire_scale*cap_scale}
Cw_s08 s08 vss {0.15f*wire_scale*cap_scale}
Cw_s09 s09 vss {0.15f*wire_scale*cap_scale}
Cw_s10 s10 vss {0.15f*wire_scale*cap_scale}
Cw_s11 s11 vss {0.15f*wire_scale*cap_scale}
Cw_s12 s12 vss {0.15f*wire_scale*cap_scale}
Cw_s13 s13 vss {0.15f*wire_scale*cap_scale}
Cw_s14 s14 vss {0.15f*wire_scale*cap_scale}
Cw_s15 s15 vss {0.15f*wire_scale*cap_scale}
Cw_s16 s16 vss {0.15f*wire_scale*cap_scale}
Cw_s17 s17 vss {0.15f*wire_scale*cap_scale}
Cw_s18 s18 vss {0.15f*wire_scale*cap_scale}
Cw_s19 s19 vss {0.15f*wire_scale*cap_scale}
Cw_s20 s20 vss {0.15f*wire_scale*cap_scale}
Cw_s21 s21 vss {0.15f*wire_scale*cap_scale}
Cw_s22 s22 vss {0.15f*wire_scale*cap_scale}
Cw_s23 s23 vss {0.15f*wire_scale*cap_scale}
Cw_s24 s24 vss {0.15f*wire_scale*cap_scale}
Cw_s25 s25 vss {0.15f*wire_scale*cap_scale}
Cw_s26 s26 vss {0.15f*wire_scale*cap_scale}
Cw_s27 s27 vss {0.15f*wire_scale*cap_scale}
Cw_s28 s28 vss {0.15f*wire_scale*cap_scale}
Cw_s29 s29 vss {0.15f*wire_scale*cap_scale}
Cw_s30 s30 vss {0.15f*wire_scale*cap_scale}
Cw_s31 s31 vss {0.15f*wire_scale*cap_scale}
Cw_s32 s32 vss {0.15f*wire_scale*cap_scale}
Cw_th0 th0 vss {0.15f*wire_scale*cap_scale}
Cw_th1 th1 vss {0.15f*wire_scale*cap_scale}
Cw_th2 th2 vss {0.15f*wire_scale*cap_scale}
.ends threshold_dac
