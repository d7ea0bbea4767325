* Model tables, the lane's mux4 blocks on the lane's clock tree launching every plane
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/clock_tree.sp
.include @ROOT@/circuits/tx_lane.sp
.include @ROOT@/channel/channel3.sp

Vdd vdd 0 {vdd}

* 2 GHz I and Q, 0.2 V a side around 0.45 V, through 50 ohm, as the lane bench drives them
Vip ip_source 0 pulse(0.35 0.55 0 25p 25p 225p 500p)
Vin in_source 0 pulse(0.55 0.35 0 25p 25p 225p 500p)
Vqp qp_source 0 pulse(0.35 0.55 125p 25p 25p 225p 500p)
Vqn qn_source 0 pulse(0.55 0.35 125p 25p 25p 225p 500p)
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50
Xclocks ip in qp qn ck0 ck90 ck180 ck270 rck0 rck90 rck180 rck270 vdd vdd vdd vdd 0 clock_tree

* Each nibble bit leaves the logic through its source resistance behind an 11 ps ramp, as in the
* lane bench.
.subckt logic_driver in out vss
Rout in out {1k*res_scale} $ between the BUFx2 output stage's 1.2 kohm high and 0.89 kohm low
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends logic_driver
.include @STIMULUS@

* transmit lane at post code 0 and both trim fields at 8
Xtx msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1 lsb_d2 lsb_d3 lsbp_d0
+ lsbp_d1 lsbp_d2 lsbp_d3 ck0 ck90 ck180 ck270 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 vdd 0 0 0 vdd tx_pin vdd 0 tx_lane_merged post=0

* channel, far pad, termination and the six slicer inputs
Xchannel na_near na_far tx_pin rx_pin nb_near nb_far 0 channel3
Xrx_pad slicer_in rx_pin 0 pad
Xrx_term slicer_in 0 termination
Cslicers slicer_in 0 {6*2.56f*cap_scale}

* quiet neighbours, 50 ohm and a pad at both ends
Rna_source na_core 0 50
Xna_near_pad na_core na_near 0 pad
Xna_far_pad na_far_core na_far 0 pad
Xna_term na_far_core 0 termination
Rnb_source nb_core 0 50
Xnb_near_pad nb_core nb_near 0 pad
Xnb_far_pad nb_far_core nb_far 0 pad
Xnb_term nb_far_core 0 termination

* Start from zero, because the clock tree has no operating point with its latches' stored nodes
* floating, and take the lane bench's solver settings and largest step.
.options klu method=gear reltol=2e-3 trtol=10 abstol=1e-11
.tran 1p @STOP@ 0 3p uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata @OUT@ v(xtx.msb) v(xtx.lsb) v(xtx.msb_post) v(xtx.lsb_post)
quit
.endc
.end
