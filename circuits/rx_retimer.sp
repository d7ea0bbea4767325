* Slicer retimer pair
.subckt rx_retimer d ck ckb q0 q1 vdd vss

* capture flops
X0 vss vdd ck d qn0 DFFHQNx1_ASAP7_75t_L $ smallest kit flop, 500 ps of hold time for the logic needs no more
X1 vss vdd ckb d qn1 DFFHQNx1_ASAP7_75t_L $ smallest kit flop, 500 ps of hold time for the logic needs no more

* true polarity outputs
Xi0 vss vdd qn0 q0 INVx1_ASAP7_75t_L $ one logic input and its wire
Xi1 vss vdd qn1 q1 INVx1_ASAP7_75t_L $ one logic input and its wire

* wire loads
Cw_qn0 qn0 vss {0.15f*wire_scale*cap_scale}
Cw_qn1 qn1 vss {0.15f*wire_scale*cap_scale}
Cw_q0 q0 vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
.ends rx_retimer
