* Transmit clock path from the bench source to the mux clock pins
.include @HEADER@
.include @NETLIST@
.include @LOADS@

* supplies
.param dvdd=0
Vclk vdd 0 {vdd+dvdd}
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

* converter inputs of the other lanes and of the replica at t08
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
XtapI08 ip08 in08 vdd vss c2c_tap_load
XtapQ08 qp08 qn08 vdd vss c2c_tap_load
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

* converters of the simulated lane
XconvI fip fin cip cin vdd vss c2c
XconvQ fqp fqn cqp cqn vdd vss c2c

* chains
Xchain0 cip ck0 vdd vss clock_chain
Xchain90 cqp ck90 vdd vss clock_chain
Xchain180 cin ck180 vdd vss clock_chain
Xchain270 cqn ck270 vdd vss clock_chain

* mux clock pins
Xmux ck0 ck90 ck180 ck270 vdd vss mux_loads

* logic clock buffer on ck0 and equal dummies on the other phases
Nlogicdown0 lck0 ck0 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Nlogicup0 lck0 ck0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Cw_lck0 lck0 vss {0.15f*wire_scale*cap_scale}
Nlogicdown90 lck90 ck90 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Nlogicup90 lck90 ck90 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Cw_lck90 lck90 vss {0.15f*wire_scale*cap_scale}
Nlogicdown180 lck180 ck180 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Nlogicup180 lck180 ck180 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Cw_lck180 lck180 vss {0.15f*wire_scale*cap_scale}
Nlogicdown270 lck270 ck270 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Nlogicup270 lck270 ck270 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Cw_lck270 lck270 vss {0.15f*wire_scale*cap_scale}

* estimated divider and logic clock input behind the ck0 buffer
Clogic lck0 vss {2f*cap_scale}

