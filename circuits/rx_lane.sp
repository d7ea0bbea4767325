* Receive data lane

.subckt rx_lane pin clk c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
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
+ vdd vss

* far-end pad and termination
Xpad slicer_in pin vss pad
Xterm slicer_in vss termination

* thresholds
Xdac c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0
+ c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 th0 th1 th2 vdd vss threshold_dac

* slicer and retimer clocks
Xclock clk sclk sclkb rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3 vdd vss slicer_clock_buffer

* Slicer 2k decides threshold k on clk and slicer 2k+1 on clkb.
Xslicer0 slicer_in th0 sclk trim0_1 trim0_2 trim0_3 trimb0_0 trimb0_1 trimb0_2 trimb0_3 unit0_1
+ unit0_2 unit0_3 unitb0_1 unitb0_2 unitb0_3 cal0 q0e qb0e vdd vss
+ strongarm_slicer
Xslicer1 slicer_in th0 sclkb trim1_1 trim1_2 trim1_3 trimb1_0 trimb1_1 trimb1_2 trimb1_3 unit1_1
+ unit1_2 unit1_3 unitb1_1 unitb1_2 unitb1_3 cal1 q0o qb0o vdd vss
+ strongarm_slicer
Xslicer2 slicer_in th1 sclk trim2_1 trim2_2 trim2_3 trimb2_0 trimb2_1 trimb2_2 trimb2_3 unit2_1
+ unit2_2 unit2_3 unitb2_1 unitb2_2 unitb2_3 cal2 q1e qb1e vdd vss
+ strongarm_slicer
Xslicer3 slicer_in th1 sclkb trim3_1 trim3_2 trim3_3 trimb3_0 trimb3_1 trimb3_2 trimb3_3 unit3_1
+ unit3_2 unit3_3 unitb3_1 unitb3_2 unitb3_3 cal3 q1o qb1o vdd vss
+ strongarm_slicer
Xslicer4 slicer_in th2 sclk trim4_1 trim4_2 trim4_3 trimb4_0 trimb4_1 trimb4_2 trimb4_3 unit4_1
+ unit4_2 unit4_3 unitb4_1 unitb4_2 unitb4_3 cal4 q2e qb2e vdd vss
+ strongarm_slicer
Xslicer5 slicer_in th2 sclkb trim5_1 trim5_2 trim5_3 trimb5_0 trimb5_1 trimb5_2 trimb5_3 unit5_1
+ unit5_2 unit5_3 unitb5_1 unitb5_2 unitb5_3 cal5 q2o qb2o vdd vss
+ strongarm_slicer

* retimers, even group on rck0 and odd group on rck1
Xretime0e q0e rck0 rck0b d0e0 d0e1 vdd vss rx_retimer
Xretime0o q0o rck1 rck1b d0o0 d0o1 vdd vss rx_retimer
Xretime1e q1e rck0 rck0b d1e0 d1e1 vdd vss rx_retimer
Xretime1o q1o rck1 rck1b d1o0 d1o1 vdd vss rx_retimer
Xretime2e q2e rck0 rck0b d2e0 d2e1 vdd vss rx_retimer
Xretime2o q2o rck1 rck1b d2o0 d2o1 vdd vss rx_retimer

.ends rx_lane
