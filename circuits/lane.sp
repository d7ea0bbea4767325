* Gorva lane

.subckt lane ip in qp qn msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1
+ lsb_d2 lsb_d3 lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3 rep_d0 rep_d1 rep_d2 rep_d3 post01 post02 post03
+ post04 post05 post06 post07 post08 post09 post10 post11 post12 wtrim0 wtrim1 wtrim2 wtrim3 ptrim0
+ ptrim1 ptrim2 ptrim3 tx_pin fwd_tx_pin rx_pin fwd_rx_pin
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0
+ c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 trim0_1 trim0_2 trim0_3 trimb0_0 trimb0_1 trimb0_2
+ trimb0_3 unit0_1 unit0_2 unit0_3 unitb0_1 unitb0_2 unitb0_3 trim1_1 trim1_2 trim1_3 trimb1_0
+ trimb1_1 trimb1_2 trimb1_3 unit1_1 unit1_2 unit1_3 unitb1_1 unitb1_2 unitb1_3 trim2_1 trim2_2
+ trim2_3 trimb2_0 trimb2_1 trimb2_2 trimb2_3 unit2_1 unit2_2 unit2_3 unitb2_1 unitb2_2 unitb2_3
+ trim3_1 trim3_2 trim3_3 trimb3_0 trimb3_1 trimb3_2 trimb3_3 unit3_1 unit3_2 unit3_3 unitb3_1
+ unitb3_2 unitb3_3 trim4_1 trim4_2 trim4_3 trimb4_0 trimb4_1 trimb4_2 trimb4_3 unit4_1 unit4_2
+ unit4_3 unitb4_1 unitb4_2 unitb4_3 trim5_1 trim5_2 trim5_3 trimb5_0 trimb5_1 trimb5_2 trimb5_3
+ unit5_1 unit5_2 unit5_3 unitb5_1 unitb5_2 unitb5_3 cal0 cal1 cal2 cal3 cal4 cal5 phase0 phase1
+ phase2 phase3
+ phase4 phase5 phase6 rx_phase_rst duty0 duty1 duty2 duty3 d0e0 d0e1 d0o0 d0o1 d1e0 d1e1 d1o0 d1o1
+ d2e0 d2e1 d2o0 d2o1 rck0 rck0b rck1 rck1b vdd_tx
+ vdd_drv vdd_rx vdd_cml vdd_fwd vdd_load vss post=0

* transmit clocks
Xclocks ip in qp qn ck0 ck90 ck180 ck270 rep_ck0 rep_ck90 rep_ck180 rep_ck270
+ vdd_tx vdd_cml vdd_fwd vdd_load vss clock_tree

* data transmit lane
* The lane carries no mismatch, so the driver's slices with equal codes merge, and post must equal
* the code on the post pins. tx_lane has one supply pin, so the lane's muxes draw from the driver's supply.
Xtx msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1 lsb_d2 lsb_d3 lsbp_d0
+ lsbp_d1 lsbp_d2 lsbp_d3 ck0 ck90 ck180 ck270 post01 post02 post03 post04 post05 post06 post07
+ post08 post09 post10 post11 post12 wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3
+ tx_pin vdd_drv vss tx_lane_merged post={post}

* forwarded clock transmitter, 1010 through the data driver's slices merged into one instance
* One replica mux of count 2 drives both driver planes, twice a data mux's load with twice its fins.
Xrep_mux rep_d0 rep_d1 rep_d2 rep_d3 rep_ck0 rep_ck90 rep_ck180 rep_ck270 fwd vdd_fwd vss mux4 count=2
Xfwd_driver fwd fwd fwd_tx_pin vdd_fwd vss tx_clock_driver

* forwarded clock receiver
Xfwd_rx_pad fwd_rx_core fwd_rx_pin vss pad
Xfwd_term fwd_rx_core vss termination
Xfwd_amp fwd_rx_core fwd_amp vdd_fwd vss clock_receiver
Xfwd_quad fwd_amp fwd_i fwd_q vdd_fwd vss rccr_quadrature
Xphase fwd_i fwd_q spine_mid phase0 phase1 phase2 phase3 phase4 phase5 phase6 rx_phase_rst vdd_fwd vss
+ rx_phase_interpolator

* receive spine, two 0.5 mm halves driven at the middle
Xspine_a spine_mid spine_a_far spine_a_t01 spine_a_t02 spine_a_t03 spine_a_t04 spine_a_t05
+ spine_a_t06 spine_a_t07 spine_a_t08 spine_a_t09 spine_a_t10 spine_a_t11 spine_a_t12 spine_a_t13
+ spine_a_t14 spine_a_t15 vss clock_line length=0.5
Xspine_b spine_mid spine_b_far spine_b_t01 spine_b_t02 spine_b_t03 spine_b_t04 spine_b_t05
+ spine_b_t06 spine_b_t07 spine_b_t08 spine_b_t09 spine_b_t10 spine_b_t11 spine_b_t12 spine_b_t13
+ spine_b_t14 spine_b_t15 vss clock_line length=0.5

* Lanes sit every 1/16 mm, on the even taps of each half and at both far ends.
* Each other lane loads its tap with the input stage of its slicer clock buffer, which is placed here as
* the charge that stage draws over a full 40 ps edge: 0.53 fF at tt, 0.47 fF at ss_hot and 0.63 fF at
* ff_cold. Each half of the spine carries 90 fF of wire, so the spread over corners moves its load by
* less than 1.5 %.
Cspine_load_a02 spine_a_t02 vss {0.53f*cap_scale}
Cspine_load_a04 spine_a_t04 vss {0.53f*cap_scale}
Cspine_load_a06 spine_a_t06 vss {0.53f*cap_scale}
Cspine_load_a08 spine_a_t08 vss {0.53f*cap_scale}
Cspine_load_a10 spine_a_t10 vss {0.53f*cap_scale}
Cspine_load_a12 spine_a_t12 vss {0.53f*cap_scale}
Cspine_load_a14 spine_a_t14 vss {0.53f*cap_scale}
Cspine_load_b02 spine_b_t02 vss {0.53f*cap_scale}
Cspine_load_b04 spine_b_t04 vss {0.53f*cap_scale}
Cspine_load_b06 spine_b_t06 vss {0.53f*cap_scale}
Cspine_load_b08 spine_b_t08 vss {0.53f*cap_scale}
Cspine_load_b10 spine_b_t10 vss {0.53f*cap_scale}
Cspine_load_b12 spine_b_t12 vss {0.53f*cap_scale}
Cspine_load_b14 spine_b_t14 vss {0.53f*cap_scale}
Cspine_load_afar spine_a_far vss {0.53f*cap_scale}

* data receive lane at the far end of half b
Xrx rx_pin spine_b_far c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+ c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 trim0_1 trim0_2 trim0_3 trimb0_0
+ trimb0_1 trimb0_2 trimb0_3 unit0_1 unit0_2 unit0_3 unitb0_1 unitb0_2 unitb0_3 trim1_1 trim1_2
+ trim1_3 trimb1_0 trimb1_1 trimb1_2 trimb1_3 unit1_1 unit1_2 unit1_3 unitb1_1 unitb1_2 unitb1_3
+ trim2_1 trim2_2 trim2_3 trimb2_0 trimb2_1 trimb2_2 trimb2_3 unit2_1 unit2_2 unit2_3 unitb2_1
+ unitb2_2 unitb2_3 trim3_1 trim3_2 trim3_3 trimb3_0 trimb3_1 trimb3_2 trimb3_3 unit3_1 unit3_2
+ unit3_3 unitb3_1 unitb3_2 unitb3_3 trim4_1 trim4_2 trim4_3 trimb4_0 trimb4_1 trimb4_2 trimb4_3
+ unit4_1 unit4_2 unit4_3 unitb4_1 unitb4_2 unitb4_3 trim5_1 trim5_2 trim5_3 trimb5_0 trimb5_1
+ trimb5_2 trimb5_3 unit5_1 unit5_2 unit5_3 unitb5_1 unitb5_2 unitb5_3 cal0 cal1 cal2 cal3 cal4 cal5
+ d0e0
+ d0e1 d0o0 d0o1 d1e0 d1e1 d1o0 d1o1 d2e0 d2e1 d2o0 d2o1 rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3
+ vdd_rx vss rx_lane

.ends lane
