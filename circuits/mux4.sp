* Quarter-rate 4:1 mux

.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss count=1

* The latches hold their levels dynamically, for 250 ps each.

* capture on the rise of ck180
Nm0_tg_n d0 ck0 m0 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate, the input settles long before ck180 rises
Nm0_tg_p d0 ck180 m0 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Nm0_inv_p m0b m0 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Nm0_inv_n m0b m0 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

Nm1_tg_n d1 ck0 m1 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate, the input settles long before ck180 rises
Nm1_tg_p d1 ck180 m1 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Nm1_inv_p m1b m1 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Nm1_inv_n m1b m1 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

Nm2_tg_n d2 ck0 m2 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate, the input settles long before ck180 rises
Nm2_tg_p d2 ck180 m2 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Nm2_inv_p m2b m2 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Nm2_inv_n m2b m2 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

Nm3_tg_n d3 ck0 m3 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate, the input settles long before ck180 rises
Nm3_tg_p d3 ck180 m3 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Nm3_inv_p m3b m3 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Nm3_inv_n m3b m3 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

* hold every input while ck0 is high
Ns0_tg_n m0b ck180 s0 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate
Ns0_tg_p m0b ck0 s0 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Ns0_inv_p s0b s0 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Ns0_inv_n s0b s0 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

* s1 reopens as slot 1 closes. Its 1-fin inverter charges the 48 fins of the slot inverter's gate, so the new level arrives after the slot's pass gate is off.
Ns1_tg_n m1b ck180 s1 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate
Ns1_tg_p m1b ck0 s1 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Ns1_inv_p s1b s1 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Ns1_inv_n s1b s1 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

Ns2_tg_n m2b ck180 s2 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate
Ns2_tg_p m2b ck0 s2 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Ns2_inv_p s2b s2 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Ns2_inv_n s2b s2 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

Ns3_tg_n m3b ck180 s3 vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest pass gate
Ns3_tg_p m3b ck0 s3 vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ pairs the NMOS for a full swing
Ns3_inv_p s3b s3 vdd vdd pmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack
Ns3_inv_n s3b s3 vss vss nmos_lvt nfin={1*count} l=21n asej={1*count*1e-15} adej={1*count*1e-15} psej={1*count*0.13u} pdej={1*count*0.13u} $ smallest device, the stored level has a slot of slack

* pass d2 and d3 on while ck0 is high
Nr2_tg_n s2b ck0 r2 vss nmos_lvt nfin={2*count} l=21n asej={2*count*1e-15} adej={2*count*1e-15} psej={2*count*0.13u} pdej={2*count*0.13u} $ sized with Nr3, its diffusion alone makes slot 2 rise like slot 0 in the replica
Nr2_tg_p s2b ck180 r2 vdd pmos_lvt nfin={2*count} l=21n asej={2*count*1e-15} adej={2*count*1e-15} psej={2*count*0.13u} pdej={2*count*0.13u} $ pairs the NMOS for a full swing

* r3 reopens as slot 3 closes, and its pass gate charges the 48-fin gate and Cst_r3 after the slot's pass gate is off.
Nr3_tg_n s3b ck0 r3 vss nmos_lvt nfin={2*count} l=21n asej={2*count*1e-15} adej={2*count*1e-15} psej={2*count*0.13u} pdej={2*count*0.13u} $ settles r3 with Cst_r3 while ck0 is high, 0.54 ps rms of edge jitter at ss_hot against 1.0 ps with 1 fin
Nr3_tg_p s3b ck180 r3 vdd pmos_lvt nfin={2*count} l=21n asej={2*count*1e-15} adej={2*count*1e-15} psej={2*count*0.13u} pdej={2*count*0.13u} $ pairs the NMOS for a full swing

* When slot 3 opens, q3 dips and the inverter's gate-drain charge drags r3 with it. r3 floats, while
* the latch inverter on s1b pulls back, so without a capacitor slot 3 falls 0.33 ps before slot 1 at
* ss_hot and the replica's falling edges alternate between periods.
Cst_r3 r3 vss {3.6f*count*cap_scale} $ r3 moves as far as s1b, which a 1-fin NMOS holds low in the replica, by simulation

* Each slot pulse comes from its own two phases, with the opening phase next to the output.
* slot 0 pulse, ck0 and ck270 both high
Np0_open_p p0b ck0 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ fan-out 1.3 into the PMOS pass device and the pulse inverter
Np0_close_p p0b ck270 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ the closing edge, sized with the opening one
Np0_open_n p0b ck0 p0_n vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ the stacked pair pulls down about as fast as one PMOS pulls up
Np0_close_n p0_n ck270 vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ stacked with the opening device
Np0_inv_p p0 p0b vdd vdd pmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge
Np0_inv_n p0 p0b vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge

* slot 1 pulse, ck90 and ck0 both high
Np1_open_p p1b ck90 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ fan-out 1.3 into the PMOS pass device and the pulse inverter
Np1_close_p p1b ck0 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ the closing edge, sized with the opening one
Np1_open_n p1b ck90 p1_n vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ the stacked pair pulls down about as fast as one PMOS pulls up
Np1_close_n p1_n ck0 vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ stacked with the opening device
Np1_inv_p p1 p1b vdd vdd pmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge
Np1_inv_n p1 p1b vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge

* slot 2 pulse, ck180 and ck90 both high
Np2_open_p p2b ck180 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ fan-out 1.3 into the PMOS pass device and the pulse inverter
Np2_close_p p2b ck90 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ the closing edge, sized with the opening one
Np2_open_n p2b ck180 p2_n vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ the stacked pair pulls down about as fast as one PMOS pulls up
Np2_close_n p2_n ck90 vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ stacked with the opening device
Np2_inv_p p2 p2b vdd vdd pmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge
Np2_inv_n p2 p2b vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge

* slot 3 pulse, ck270 and ck180 both high
Np3_open_p p3b ck270 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ fan-out 1.3 into the PMOS pass device and the pulse inverter
Np3_close_p p3b ck180 vdd vdd pmos_lvt nfin={4*count} l=21n asej={4*count*1e-15} adej={4*count*1e-15} psej={4*count*0.13u} pdej={4*count*0.13u} $ the closing edge, sized with the opening one
Np3_open_n p3b ck270 p3_n vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ the stacked pair pulls down about as fast as one PMOS pulls up
Np3_close_n p3_n ck180 vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ stacked with the opening device
Np3_inv_p p3 p3b vdd vdd pmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge
Np3_inv_n p3 p3b vss vss nmos_lvt nfin={5*count} l=21n asej={5*count*1e-15} adej={5*count*1e-15} psej={5*count*0.13u} pdej={5*count*0.13u} $ fan-out 1.3 into the NMOS pass device, a sharp slot edge

* Each slot drives b through a pass gate from a static inverter, so no node between b and a rail is left floating.
* slot 0
Nq0_p q0 s0b vdd vdd pmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ stronger than the pass gate, so q barely moves when the gate opens and stored and driven gates act alike
Nq0_n q0 s0b vss vss nmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ equal to the PMOS, b rises and falls alike
Nt0_n b p0 q0 vss nmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins
Nt0_p b p0b q0 vdd pmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins

* slot 1
Nq1_p q1 s1b vdd vdd pmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ stronger than the pass gate, so q barely moves when the gate opens and stored and driven gates act alike
Nq1_n q1 s1b vss vss nmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ equal to the PMOS, b rises and falls alike
Nt1_n b p1 q1 vss nmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins
Nt1_p b p1b q1 vdd pmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins

* slot 2
Nq2_p q2 r2 vdd vdd pmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ stronger than the pass gate, so q barely moves when the gate opens and stored and driven gates act alike
Nq2_n q2 r2 vss vss nmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ equal to the PMOS, b rises and falls alike
Nt2_n b p2 q2 vss nmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins
Nt2_p b p2b q2 vdd pmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins

* slot 3
Nq3_p q3 r3 vdd vdd pmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ stronger than the pass gate, so q barely moves when the gate opens and stored and driven gates act alike
Nq3_n q3 r3 vss vss nmos_lvt nfin={24*count} l=21n asej={24*count*1e-15} adej={24*count*1e-15} psej={24*count*0.13u} pdej={24*count*0.13u} $ equal to the PMOS, b rises and falls alike
Nt3_n b p3 q3 vss nmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins
Nt3_p b p3b q3 vdd pmos_lvt nfin={14*count} l=21n asej={14*count*1e-15} adej={14*count*1e-15} psej={14*count*0.13u} pdej={14*count*0.13u} $ with the 24-fin inverter, b settles within a slot at ss_hot against the output stage's 120 fins

* output
Ny_p y b vdd vdd pmos_lvt nfin={60*count} l=21n asej={60*count*1e-15} adej={60*count*1e-15} psej={60*count*0.13u} pdej={60*count*0.13u} $ the 68 fF driver pin settles within a slot, 0.3 ps rms of edge jitter at ss_hot
Ny_n y b vss vss nmos_lvt nfin={60*count} l=21n asej={60*count*1e-15} adej={60*count*1e-15} psej={60*count*0.13u} pdej={60*count*0.13u} $ equal to the PMOS for a high time of 125 ps with 1010

* The capture latches load ck0 and ck180 only, so gate charge of about the same size is placed on ck90 and ck270.
* It was matched with 1-fin pass gates into r2 and r3, and ck0 now draws 0.06 fF more than ck90 per mux at tt.
Ndummy_ck90 vss ck90 vss vss nmos_lvt nfin={8*count} l=21n asej={8*count*1e-15} adej={8*count*1e-15} psej={8*count*0.13u} pdej={8*count*0.13u} $ pin charge within 0.06 fF of ck0 at tt, set by simulation
Ndummy_ck270 vss ck270 vss vss nmos_lvt nfin={8*count} l=21n asej={8*count*1e-15} adej={8*count*1e-15} psej={8*count*0.13u} pdej={8*count*0.13u} $ pin charge within 0.06 fF of ck0 at tt, set by simulation

* wire loads, widened with the devices
Cw_m0 m0 vss {0.15f*count*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*count*wire_scale*cap_scale}
Cw_m2 m2 vss {0.15f*count*wire_scale*cap_scale}
Cw_m3 m3 vss {0.15f*count*wire_scale*cap_scale}
Cw_m0b m0b vss {0.15f*count*wire_scale*cap_scale}
Cw_m1b m1b vss {0.15f*count*wire_scale*cap_scale}
Cw_m2b m2b vss {0.15f*count*wire_scale*cap_scale}
Cw_m3b m3b vss {0.15f*count*wire_scale*cap_scale}
Cw_s0 s0 vss {0.15f*count*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*count*wire_scale*cap_scale}
Cw_s2 s2 vss {0.15f*count*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*count*wire_scale*cap_scale}
Cw_s0b s0b vss {0.15f*count*wire_scale*cap_scale}
Cw_s1b s1b vss {0.15f*count*wire_scale*cap_scale}
Cw_s2b s2b vss {0.15f*count*wire_scale*cap_scale}
Cw_s3b s3b vss {0.15f*count*wire_scale*cap_scale}
Cw_r2 r2 vss {0.15f*count*wire_scale*cap_scale}
Cw_r3 r3 vss {0.15f*count*wire_scale*cap_scale}
Cw_p0b p0b vss {0.15f*count*wire_scale*cap_scale}
Cw_p1b p1b vss {0.15f*count*wire_scale*cap_scale}
Cw_p2b p2b vss {0.15f*count*wire_scale*cap_scale}
Cw_p3b p3b vss {0.15f*count*wire_scale*cap_scale}
Cw_p0_n p0_n vss {0.15f*count*wire_scale*cap_scale}
Cw_p1_n p1_n vss {0.15f*count*wire_scale*cap_scale}
Cw_p2_n p2_n vss {0.15f*count*wire_scale*cap_scale}
Cw_p3_n p3_n vss {0.15f*count*wire_scale*cap_scale}
Cw_p0 p0 vss {0.15f*count*wire_scale*cap_scale}
Cw_p1 p1 vss {0.15f*count*wire_scale*cap_scale}
Cw_p2 p2 vss {0.15f*count*wire_scale*cap_scale}
Cw_p3 p3 vss {0.15f*count*wire_scale*cap_scale}
Cw_q0 q0 vss {0.15f*count*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*count*wire_scale*cap_scale}
Cw_q2 q2 vss {0.15f*count*wire_scale*cap_scale}
Cw_q3 q3 vss {0.15f*count*wire_scale*cap_scale}
Cw_b b vss {0.15f*count*wire_scale*cap_scale}
Cw_y y vss {0.15f*count*wire_scale*cap_scale}

.ends mux4
