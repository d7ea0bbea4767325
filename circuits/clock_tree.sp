* Transmit clock tree

* An own two-device inverter stands in for the kit's INVx1 cell as the logic clock buffer. The kit
* cell's extracted network with the model's gate current stopped ff_cold runs at a largest step of 5 ps.
.subckt logic_clock_inverter in out vdd vss
Ndown out in vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ the 2-fin logic clock buffer that the chains were sized for
Nup out in vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ equal fins put the trip point near vdd/2
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends logic_clock_inverter

.subckt clock_tree ip in qp qn ck0 ck90 ck180 ck270 rck0 rck90 rck180 rck270
+ vdd_tx vdd_cml vdd_fwd vdd_load vss

* shared CML buffers, I and Q
Xbuf_i ip in ip_near in_near vdd_cml vss cml_clock_buffer
Xbuf_q qp qn qp_near qn_near vdd_cml vss cml_clock_buffer

* transmit clock lines, 1 mm each
Xline_ip ip_near ip_far ip_t01 ip_t02 ip_t03 ip_t04 ip_t05 ip_t06 ip_t07 ip_t08 ip_t09 ip_t10 ip_t11
+ ip_t12 ip_t13 ip_t14 ip_t15 vss clock_line length=1
Xline_in in_near in_far in_t01 in_t02 in_t03 in_t04 in_t05 in_t06 in_t07 in_t08 in_t09 in_t10 in_t11
+ in_t12 in_t13 in_t14 in_t15 vss clock_line length=1
Xline_qp qp_near qp_far qp_t01 qp_t02 qp_t03 qp_t04 qp_t05 qp_t06 qp_t07 qp_t08 qp_t09 qp_t10 qp_t11
+ qp_t12 qp_t13 qp_t14 qp_t15 vss clock_line length=1
Xline_qn qn_near qn_far qn_t01 qn_t02 qn_t03 qn_t04 qn_t05 qn_t06 qn_t07 qn_t08 qn_t09 qn_t10 qn_t11
+ qn_t12 qn_t13 qn_t14 qn_t15 vss clock_line length=1

* Every tap but the replica's carries one other lane's converter inputs.
Xtap_i01 ip_t01 in_t01 vdd_load vss c2c_tap_load
Xtap_q01 qp_t01 qn_t01 vdd_load vss c2c_tap_load
Xtap_i02 ip_t02 in_t02 vdd_load vss c2c_tap_load
Xtap_q02 qp_t02 qn_t02 vdd_load vss c2c_tap_load
Xtap_i03 ip_t03 in_t03 vdd_load vss c2c_tap_load
Xtap_q03 qp_t03 qn_t03 vdd_load vss c2c_tap_load
Xtap_i04 ip_t04 in_t04 vdd_load vss c2c_tap_load
Xtap_q04 qp_t04 qn_t04 vdd_load vss c2c_tap_load
Xtap_i05 ip_t05 in_t05 vdd_load vss c2c_tap_load
Xtap_q05 qp_t05 qn_t05 vdd_load vss c2c_tap_load
Xtap_i06 ip_t06 in_t06 vdd_load vss c2c_tap_load
Xtap_q06 qp_t06 qn_t06 vdd_load vss c2c_tap_load
Xtap_i07 ip_t07 in_t07 vdd_load vss c2c_tap_load
Xtap_q07 qp_t07 qn_t07 vdd_load vss c2c_tap_load
Xtap_i09 ip_t09 in_t09 vdd_load vss c2c_tap_load
Xtap_q09 qp_t09 qn_t09 vdd_load vss c2c_tap_load
Xtap_i10 ip_t10 in_t10 vdd_load vss c2c_tap_load
Xtap_q10 qp_t10 qn_t10 vdd_load vss c2c_tap_load
Xtap_i11 ip_t11 in_t11 vdd_load vss c2c_tap_load
Xtap_q11 qp_t11 qn_t11 vdd_load vss c2c_tap_load
Xtap_i12 ip_t12 in_t12 vdd_load vss c2c_tap_load
Xtap_q12 qp_t12 qn_t12 vdd_load vss c2c_tap_load
Xtap_i13 ip_t13 in_t13 vdd_load vss c2c_tap_load
Xtap_q13 qp_t13 qn_t13 vdd_load vss c2c_tap_load
Xtap_i14 ip_t14 in_t14 vdd_load vss c2c_tap_load
Xtap_q14 qp_t14 qn_t14 vdd_load vss c2c_tap_load
Xtap_i15 ip_t15 in_t15 vdd_load vss c2c_tap_load
Xtap_q15 qp_t15 qn_t15 vdd_load vss c2c_tap_load

* replica converters and chains at the middle tap
Xc2c_rep_i ip_t08 in_t08 rep_i rep_ib vdd_fwd vss c2c
Xc2c_rep_q qp_t08 qn_t08 rep_q rep_qb vdd_fwd vss c2c
Xchain_rep0 rep_i rck0 vdd_fwd vss clock_chain
Xchain_rep90 rep_q rck90 vdd_fwd vss clock_chain
Xchain_rep180 rep_ib rck180 vdd_fwd vss clock_chain
Xchain_rep270 rep_qb rck270 vdd_fwd vss clock_chain

* lane converters and chains at the far end
Xc2c_i ip_far in_far lane_i lane_ib vdd_tx vss c2c
Xc2c_q qp_far qn_far lane_q lane_qb vdd_tx vss c2c
Xchain0 lane_i ck0 vdd_tx vss clock_chain
Xchain90 lane_q ck90 vdd_tx vss clock_chain
Xchain180 lane_ib ck180 vdd_tx vss clock_chain
Xchain270 lane_qb ck270 vdd_tx vss clock_chain

* logic clock buffer on ck0
Xlogic_ck0 ck0 logic_ck0 vdd_tx vss logic_clock_inverter

* The other phases carry the buffer's input charge as capacitors. Over a full 20 ps edge it draws
* 0.237 fF at tt, 0.210 fF at ss_hot and 0.280 fF at ff_cold, against several fF of mux clock pins.
Cdummy_ck90 ck90 vss {0.237f*cap_scale}
Cdummy_ck180 ck180 vss {0.237f*cap_scale}
Cdummy_ck270 ck270 vss {0.237f*cap_scale}

* estimated divider and logic clock input behind the ck0 buffer
Clogic logic_ck0 vss {2f*cap_scale}

.ends clock_tree
