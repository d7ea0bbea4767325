* Gorva lane, PAM4 PRBS7 through pads and channel

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/clock_tree.sp
.include @ROOT@/circuits/tx_lane.sp
.include @ROOT@/circuits/rx_lane.sp
.include @ROOT@/circuits/lane.sp
.include @ROOT@/channel/channel3.sp
.include stimulus.spice
.include codes.spice

* supplies, one a group
Vdd_tx vdd_tx 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vdd_cml vdd_cml 0 {vdd}
Vdd_fwd vdd_fwd 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* 2 GHz I and Q, 0.2 V a side around 0.45 V, through 50 ohm: 25 ps ramps, 225 ps high, Q 125 ps after I.
* They are B sources of the phase u within the period, because a pulse source sets a breakpoint at each
* of its corners, which cut a short step there, as the nibble bits' PWL corners did (stimulus.spice).
Bip ip_source 0 v = 0.35 + 0.2*max(0, min(1, min((time/500p - floor(time/500p))/0.05,
+ (0.55 - (time/500p - floor(time/500p)))/0.05)))
Bin in_source 0 v = 0.55 - 0.2*max(0, min(1, min((time/500p - floor(time/500p))/0.05,
+ (0.55 - (time/500p - floor(time/500p)))/0.05)))
Bqp qp_source 0 v = 0.35 + 0.2*max(0, min(1, min(((time-125p)/500p - floor((time-125p)/500p))/0.05,
+ (0.55 - ((time-125p)/500p - floor((time-125p)/500p)))/0.05)))
Bqn qn_source 0 v = 0.55 - 0.2*max(0, min(1, min(((time-125p)/500p - floor((time-125p)/500p))/0.05,
+ (0.55 - ((time-125p)/500p - floor((time-125p)/500p)))/0.05)))
Rip ip_source ip 50
Rin in_source in 50
Rqp qp_source qp 50
Rqn qn_source qn 50

* Each nibble bit leaves the logic through the output stage of a BUFx2 cell (two 3-fin fingers). The
* deck stands for that stage with its source resistance behind an 11 ps ramp. The 6-fin inverter it
* replaces held the pin through 1.2 kohm (high) and 0.89 kohm (low) and gave a 10.0 ps rise and an
* 8.6 ps fall into 1 fF at tt.
.subckt logic_driver in out vss
Rout in out {1k*res_scale} $ between the output stage's 1.2 kohm high and 0.89 kohm low
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends logic_driver

* nibble bits from the logic side
Xdrive_msb_d0 stim_msb_d0 msb_d0 0 logic_driver
Xdrive_msb_d1 stim_msb_d1 msb_d1 0 logic_driver
Xdrive_msb_d2 stim_msb_d2 msb_d2 0 logic_driver
Xdrive_msb_d3 stim_msb_d3 msb_d3 0 logic_driver
Xdrive_msbp_d0 stim_msbp_d0 msbp_d0 0 logic_driver
Xdrive_msbp_d1 stim_msbp_d1 msbp_d1 0 logic_driver
Xdrive_msbp_d2 stim_msbp_d2 msbp_d2 0 logic_driver
Xdrive_msbp_d3 stim_msbp_d3 msbp_d3 0 logic_driver
Xdrive_lsb_d0 stim_lsb_d0 lsb_d0 0 logic_driver
Xdrive_lsb_d1 stim_lsb_d1 lsb_d1 0 logic_driver
Xdrive_lsb_d2 stim_lsb_d2 lsb_d2 0 logic_driver
Xdrive_lsb_d3 stim_lsb_d3 lsb_d3 0 logic_driver
Xdrive_lsbp_d0 stim_lsbp_d0 lsbp_d0 0 logic_driver
Xdrive_lsbp_d1 stim_lsbp_d1 lsbp_d1 0 logic_driver
Xdrive_lsbp_d2 stim_lsbp_d2 lsbp_d2 0 logic_driver
Xdrive_lsbp_d3 stim_lsbp_d3 lsbp_d3 0 logic_driver

* lane, with the replica's data pins tied to the logic supply and ground as 1010
Xlane ip in qp qn msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1 lsb_d2
+ lsb_d3 lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3 vdd_logic 0 vdd_logic 0 post01 post02 post03 post04
+ post05 post06 post07 post08 post09 post10 post11 post12 wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1
+ ptrim2 ptrim3 tx_pin fwd_tx_pin rx_pin fwd_rx_pin c0_0
+ c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1
+ c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 trim0_1 trim0_2 trim0_3 trimb0_0 trimb0_1 trimb0_2 trimb0_3
+ unit0_1 unit0_2 unit0_3 unitb0_1 unitb0_2 unitb0_3 trim1_1 trim1_2 trim1_3 trimb1_0 trimb1_1
+ trimb1_2 trimb1_3 unit1_1 unit1_2 unit1_3 unitb1_1 unitb1_2 unitb1_3 trim2_1 trim2_2 trim2_3
+ trimb2_0 trimb2_1 trimb2_2 trimb2_3 unit2_1 unit2_2 unit2_3 unitb2_1 unitb2_2 unitb2_3 trim3_1
+ trim3_2 trim3_3 trimb3_0 trimb3_1 trimb3_2 trimb3_3 unit3_1 unit3_2 unit3_3 unitb3_1 unitb3_2
+ unitb3_3 trim4_1 trim4_2 trim4_3 trimb4_0 trimb4_1 trimb4_2 trimb4_3 unit4_1 unit4_2 unit4_3
+ unitb4_1 unitb4_2 unitb4_3 trim5_1 trim5_2 trim5_3 trimb5_0 trimb5_1 trimb5_2 trimb5_3 unit5_1
+ unit5_2 unit5_3 unitb5_1 unitb5_2 unitb5_3 cal0 cal1 cal2 cal3 cal4 cal5 phase0 phase1 phase2
+ phase3 phase4 phase5 phase6 rx_phase_rst duty0 duty1 duty2 duty3
+ d0e0 d0e1 d0o0 d0o1 d1e0 d1e1 d1o0 d1o1 d2e0 d2e1 d2o0 d2o1 rck0 rck0b rck1 rck1b vdd_tx vdd_drv
+ vdd_rx vdd_cml vdd_fwd vdd_load 0 lane post=@POST@

* data and forwarded clock channels
Xchannel_data nd_a_near nd_a_far tx_pin rx_pin nd_b_near nd_b_far 0 channel3
Xchannel_clock nc_a_near nc_a_far fwd_tx_pin fwd_rx_pin nc_b_near nc_b_far 0 channel3

* neighbours, PAM4 behind 50 ohm with pads at both ends
Rnd_a stim_nd_a nd_a_core 50
Xnd_a_near_pad nd_a_core nd_a_near 0 pad
Xnd_a_far_pad nd_a_far_core nd_a_far 0 pad
Xnd_a_term nd_a_far_core 0 termination
Rnd_b stim_nd_b nd_b_core 50
Xnd_b_near_pad nd_b_core nd_b_near 0 pad
Xnd_b_far_pad nd_b_far_core nd_b_far 0 pad
Xnd_b_term nd_b_far_core 0 termination
Rnc_a stim_nc_a nc_a_core 50
Xnc_a_near_pad nc_a_core nc_a_near 0 pad
Xnc_a_far_pad nc_a_far_core nc_a_far 0 pad
Xnc_a_term nc_a_far_core 0 termination
Rnc_b stim_nc_b nc_b_core 50
Xnc_b_near_pad nc_b_core nc_b_near 0 pad
Xnc_b_far_pad nc_b_far_core nc_b_far 0 pad
Xnc_b_term nc_b_far_core 0 termination

* Start from initial conditions, because the operating point of the whole lane does not converge.
* The RC-CR limiters start on one side, and the receive amplifier and the RC-CR bias at their
* operating point. The DAC switches, the DAC outputs and the slicer reference gates start at their
* codes (codes.spice). The interpolator starts from zero, held by its reset for the first nanosecond.
.ic v(xlane.xfwd_quad.q1)=0 v(xlane.xfwd_quad.i1)=0
.options klu
* Keep abstol at 10 pA. The kit cells whose extracted networks stalled at the default 1 pA are gone,
* but the clock tree's step test, which cleared the 5 ps step, runs with it.
.options abstol=1e-11
* Gear integration, because the trapezoidal rule ran into a time step too small at the RC-CR limiter after 13 ns.
.options method=gear
* Looser tolerances cut the run. reltol=2e-3 and trtol=10 cut a 14.1 ns tt run by about a quarter
* and moved the smallest eye from 56.94 to 56.59 mV. With breakpoint-free sources and the 3.5 ps step
* below, reltol=3e-3 took 32 % fewer Newton iterations at tt than the 3 ps deck with pulse and PWL
* sources, and reltol=4e-3 with 65 words in place of 67 7 % fewer again, which moved the smallest eyes
* of the six lane runs by -0.1 to +1.0 mV (design notes).
.options reltol=4e-3 trtol=10

* The largest step is 3.5 ps. With 5 ps the ff_cold run stopped at 10.1 ns with a time step too small
* at the interpolator's spine pre-driver. Against a reference run at 2 ps and reltol=1e-3, the 3.5 ps
* deck at reltol=3e-3 read the smallest eye 2.3 mV low at tt and 1.5 mV low at ss_cold (the 3 ps
* deck 1.3 and 0.5 mV low), and the sampling clock alternation within 0.07 ps (the 3 ps deck 0.2 and
* 0.3 ps low).
.tran 1p @STOP@ 0 3.5p uic

.save v(xlane.xrx.slicer_in) v(xlane.xrx.th0) v(xlane.xrx.th1) v(xlane.xrx.th2)
.save v(xlane.spine_b_far) v(xlane.fwd_rx_core) v(xlane.ck0) v(xlane.xrx.sclk)
.save v(rck0) v(rck0b) v(rck1) v(rck1b) v(d0e0) v(d0e1) v(d0o0) v(d0o1) v(d1e0) v(d1e1) v(d1o0)
+ v(d1o1) v(d2e0) v(d2e1) v(d2o0) v(d2o1)
.save i(vdd_tx) i(vdd_drv) i(vdd_rx) i(vdd_cml) i(vdd_fwd) i(vdd_load)

.control
* write the expanded netlist for the transistor count
listing e > listing.txt
run
set wr_singlescale
set wr_vecnames
option numdgt=7

* write the slicer input and clocks
let slicer_in = v(xlane.xrx.slicer_in)
let th0 = v(xlane.xrx.th0)
let th1 = v(xlane.xrx.th1)
let th2 = v(xlane.xrx.th2)
let spine_clock = v(xlane.spine_b_far)
let fwd_pad = v(xlane.fwd_rx_core)
let ck0 = v(xlane.ck0)
let slicer_clock = v(xlane.xrx.sclk)
wrdata slicer.txt slicer_in th0 th1 th2 spine_clock fwd_pad ck0 slicer_clock

* write the retimed streams
wrdata retimed.txt rck0 rck0b rck1 rck1b d0e0 d0e1 d0o0 d0o1 d1e0 d1e1 d1o0 d1o1 d2e0 d2e1 d2o0 d2o1

* write the supply currents
let i_tx = -i(vdd_tx)
let i_drv = -i(vdd_drv)
let i_rx = -i(vdd_rx)
let i_cml = -i(vdd_cml)
let i_fwd = -i(vdd_fwd)
let i_load = -i(vdd_load)
wrdata supplies.txt i_tx i_drv i_rx i_cml i_fwd i_load
quit
.endc

.end
