* Replica mux and a data path on the replica chains, sending 1010
.include @HEADER@
.include @NETLIST@
.include @LEVEL@

* supplies
Vclk vdd 0 {vdd}
Vss vss 0 0

* bench clocks, 0.35 V to 0.55 V a side with 25 ps 10-90 edges through 50 ohm
.param tedge=31.25p period=500p
Vsip sip 0 pulse(0.35 0.55 0 tedge tedge {period/2-tedge} period)
Vsin sin 0 pulse(0.55 0.35 0 tedge tedge {period/2-tedge} period)
Vsqp sqp 0 pulse(0.35 0.55 {period/4} tedge tedge {period/2-tedge} period)
Vsqn sqn 0 pulse(0.55 0.35 {period/4} tedge tedge {period/2-tedge} period)
Rsip sip bip 50
Rsin sin bin 50
Rsqp sqp bqp 50
Rsqn sqn bqn 50

* shared buffers
XbufI bip bin nip nin vdd vss cml_clock_buffer
XbufQ bqp bqn nqp nqn vdd vss cml_clock_buffer

* transmit lines
Xlineip nip fip ip01 ip02 ip03 ip04 ip05 ip06 ip07 ip08 ip09 ip10 ip11 ip12 ip13 ip14 ip15 vss clock_line
Xlinein nin fin in01 in02 in03 in04 in05 in06 in07 in08 in09 in10 in11 in12 in13 in14 in15 vss clock_line
Xlineqp nqp fqp qp01 qp02 qp03 qp04 qp05 qp06 qp07 qp08 qp09 qp10 qp11 qp12 qp13 qp14 qp15 vss clock_line
Xlineqn nqn fqn qn01 qn02 qn03 qn04 qn05 qn06 qn07 qn08 qn09 qn10 qn11 qn12 qn13 qn14 qn15 vss clock_line

* converter inputs of the other lanes
XtapI01 ip01 in01 vdd vss c2c_tap_load
XtapQ01 qp01 qn01 vdd vss c2c_tap_load
XtapI02 ip02 in02 vdd vss c2c_tap_load
XtapQ02 qp02 qn02 vdd vss c2c_tap_load
XtapI03 ip03 in03 vdd vss c2c_tap_load
XtapQ03 qp03 qn03 vdd vss c2c_tap_load
XtapI04 ip04 in04 vdd vss c2c_tap_load
XtapQ04 qp04 qn04 vdd vss c2c_tap_load
XtapI05 ip05 in05 vdd vss c2c_tap_load
XtapQ05 qp05 qn05 vdd vss c2c_tap_load
XtapI06 ip06 in06 vdd vss c2c_tap_load
XtapQ06 qp06 qn06 vdd vss c2c_tap_load
XtapI07 ip07 in07 vdd vss c2c_tap_load
XtapQ07 qp07 qn07 vdd vss c2c_tap_load
XtapI09 ip09 in09 vdd vss c2c_tap_load
XtapQ09 qp09 qn09 vdd vss c2c_tap_load
XtapI10 ip10 in10 vdd vss c2c_tap_load
XtapQ10 qp10 qn10 vdd vss c2c_tap_load
XtapI11 ip11 in11 vdd vss c2c_tap_load
XtapQ11 qp11 qn11 vdd vss c2c_tap_load
XtapI12 ip12 in12 vdd vss c2c_tap_load
XtapQ12 qp12 qn12 vdd vss c2c_tap_load
XtapI13 ip13 in13 vdd vss c2c_tap_load
XtapQ13 qp13 qn13 vdd vss c2c_tap_load
XtapI14 ip14 in14 vdd vss c2c_tap_load
XtapQ14 qp14 qn14 vdd vss c2c_tap_load
XtapI15 ip15 in15 vdd vss c2c_tap_load
XtapQ15 qp15 qn15 vdd vss c2c_tap_load

* lane converter inputs at the far end
XtapIfar fip fin vdd vss c2c_tap_load
XtapQfar fqp fqn vdd vss c2c_tap_load

* replica converters and chains at t08
XconvI ip08 in08 rep_i rep_ib vdd vss c2c
XconvQ qp08 qn08 rep_q rep_qb vdd vss c2c
Xchain0 rep_i rck0 vdd vss clock_chain
Xchain90 rep_q rck90 vdd vss clock_chain
Xchain180 rep_ib rck180 vdd vss clock_chain
Xchain270 rep_qb rck270 vdd vss clock_chain

* replica mux of count 2 with 1010 held on its inputs, on both driver planes
Xrep vdd vss vdd vss rck0 rck90 rck180 rck270 fwd vdd vss mux4 count=2

* forwarded-clock driver into its pad and the far end's 50 ohm
Xfwd_driver fwd fwd fwd_pin vdd vss tx_clock_driver
Xfwd_term fwd_pin vss termination

* data muxes on the same phases and pattern, one for each plane
Xdata_msb vdd vss vdd vss rck0 rck90 rck180 rck270 data_msb vdd vss mux4
Xdata_lsb vdd vss vdd vss rck0 rck90 rck180 rck270 data_lsb vdd vss mux4

* data driver at post code 0 and trim code 8 on both fields, into its pad and 50 ohm
Xdata_driver vss vss vss vss vss vss vss vss vss vss vss vss data_msb vss data_lsb vss
+ vss vss vss vdd vss vss vss vdd data_pin vdd vss tx_driver_merged post=0
Xdata_term data_pin vss termination

.csparam vsupply={vdd}

.control
* Start from zero, because the operating point of this deck failed at ss_cold. At tt and ss_hot the
* edges after 2.5 ns came out within 0.001 ps of the run from the operating point, and at ss_cold
* with doubled wires the edges after 1 ns came within 0.001 ps of those after 2.5 ns.
tran 1p 2.8n uic
let half = vsupply/2

* mux clock pin edges after 1 ns of settling
meas tran ck0_rise_1 when v(rck0)=$&half td=1n rise=1
meas tran ck180_rise_1 when v(rck180)=$&half td=1n rise=1
meas tran ck90_fall_1 when v(rck90)=$&half td=1n fall=1
meas tran ck270_fall_1 when v(rck270)=$&half td=1n fall=1
meas tran ck0_rise_2 when v(rck0)=$&half td=1n rise=2
meas tran ck180_rise_2 when v(rck180)=$&half td=1n rise=2
meas tran ck90_fall_2 when v(rck90)=$&half td=1n fall=2
meas tran ck270_fall_2 when v(rck270)=$&half td=1n fall=2
meas tran ck0_rise_3 when v(rck0)=$&half td=1n rise=3
meas tran ck180_rise_3 when v(rck180)=$&half td=1n rise=3
meas tran ck90_fall_3 when v(rck90)=$&half td=1n fall=3
meas tran ck270_fall_3 when v(rck270)=$&half td=1n fall=3

* mux output edges, MSB plane of each path
meas tran mux_rise_1 when v(fwd)=$&half td=1n rise=1
meas tran mux_fall_1 when v(fwd)=$&half td=1n fall=1
meas tran mux_rise_2 when v(fwd)=$&half td=1n rise=2
meas tran mux_fall_2 when v(fwd)=$&half td=1n fall=2
meas tran mux_rise_3 when v(fwd)=$&half td=1n rise=3
meas tran mux_fall_3 when v(fwd)=$&half td=1n fall=3
meas tran mux_rise_4 when v(fwd)=$&half td=1n rise=4
meas tran mux_fall_4 when v(fwd)=$&half td=1n fall=4
meas tran mux_rise_5 when v(fwd)=$&half td=1n rise=5
meas tran mux_fall_5 when v(fwd)=$&half td=1n fall=5
meas tran data_mux_rise_1 when v(data_msb)=$&half td=1n rise=1
meas tran data_mux_fall_1 when v(data_msb)=$&half td=1n fall=1
meas tran data_mux_rise_2 when v(data_msb)=$&half td=1n rise=2
meas tran data_mux_fall_2 when v(data_msb)=$&half td=1n fall=2
meas tran data_mux_rise_3 when v(data_msb)=$&half td=1n rise=3
meas tran data_mux_fall_3 when v(data_msb)=$&half td=1n fall=3
meas tran data_mux_rise_4 when v(data_msb)=$&half td=1n rise=4
meas tran data_mux_fall_4 when v(data_msb)=$&half td=1n fall=4
meas tran data_mux_rise_5 when v(data_msb)=$&half td=1n rise=5
meas tran data_mux_fall_5 when v(data_msb)=$&half td=1n fall=5

* driver pin swings and their mid-swing edges
meas tran fwd_top max v(fwd_pin) from=1n to=2.8n
meas tran fwd_bottom min v(fwd_pin) from=1n to=2.8n
meas tran data_top max v(data_pin) from=1n to=2.8n
meas tran data_bottom min v(data_pin) from=1n to=2.8n
let fwd_middle = (fwd_top + fwd_bottom)/2
let data_middle = (data_top + data_bottom)/2
meas tran fwd_rise_1 when v(fwd_pin)=$&fwd_middle td=1n rise=1
meas tran fwd_fall_1 when v(fwd_pin)=$&fwd_middle td=1n fall=1
meas tran fwd_rise_2 when v(fwd_pin)=$&fwd_middle td=1n rise=2
meas tran fwd_fall_2 when v(fwd_pin)=$&fwd_middle td=1n fall=2
meas tran fwd_rise_3 when v(fwd_pin)=$&fwd_middle td=1n rise=3
meas tran fwd_fall_3 when v(fwd_pin)=$&fwd_middle td=1n fall=3
meas tran fwd_rise_4 when v(fwd_pin)=$&fwd_middle td=1n rise=4
meas tran fwd_fall_4 when v(fwd_pin)=$&fwd_middle td=1n fall=4
meas tran fwd_rise_5 when v(fwd_pin)=$&fwd_middle td=1n rise=5
meas tran fwd_fall_5 when v(fwd_pin)=$&fwd_middle td=1n fall=5
meas tran data_rise_1 when v(data_pin)=$&data_middle td=1n rise=1
meas tran data_fall_1 when v(data_pin)=$&data_middle td=1n fall=1
meas tran data_rise_2 when v(data_pin)=$&data_middle td=1n rise=2
meas tran data_fall_2 when v(data_pin)=$&data_middle td=1n fall=2
meas tran data_rise_3 when v(data_pin)=$&data_middle td=1n rise=3
meas tran data_fall_3 when v(data_pin)=$&data_middle td=1n fall=3
meas tran data_rise_4 when v(data_pin)=$&data_middle td=1n rise=4
meas tran data_fall_4 when v(data_pin)=$&data_middle td=1n fall=4
meas tran data_rise_5 when v(data_pin)=$&data_middle td=1n rise=5
meas tran data_fall_5 when v(data_pin)=$&data_middle td=1n fall=5
.endc
.end
