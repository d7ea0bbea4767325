* Quarter-rate 4:1 mux

.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss

* Every input passes three equal static latches, so all four slots see the same stages and loads.
* The third latch of d0 and d1 opens with the second one, because their slots follow the ck180 capture directly.

* capture d0 on the rise of ck180
Nm0_tg_n d0 ck0 m0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nm0_tg_p d0 ck180 m0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nm0_inv_p m0b m0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm0_inv_n m0b m0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm0_fb_p m0f m0b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm0_fb_n m0f m0b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm0_fbtg_n m0f ck180 m0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm0_fbtg_p m0f ck0 m0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d0 from the rise of ck180
Ns0_tg_n m0b ck180 s0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Ns0_tg_p m0b ck0 s0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Ns0_inv_p s0b s0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns0_inv_n s0b s0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns0_fb_p s0f s0b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns0_fb_n s0f s0b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns0_fbtg_n s0f ck0 s0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns0_fbtg_p s0f ck180 s0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* pass d0 on to its slot
Nr0_tg_n s0b ck180 r0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nr0_tg_p s0b ck0 r0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nr0_inv_p r0b r0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr0_inv_n r0b r0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr0_fb_p r0f r0b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr0_fb_n r0f r0b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr0_fbtg_n r0f ck0 r0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nr0_fbtg_p r0f ck180 r0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* capture d1 on the rise of ck180
Nm1_tg_n d1 ck0 m1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nm1_tg_p d1 ck180 m1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nm1_inv_p m1b m1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm1_inv_n m1b m1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm1_fb_p m1f m1b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm1_fb_n m1f m1b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm1_fbtg_n m1f ck180 m1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm1_fbtg_p m1f ck0 m1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d1 from the rise of ck180
Ns1_tg_n m1b ck180 s1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Ns1_tg_p m1b ck0 s1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Ns1_inv_p s1b s1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns1_inv_n s1b s1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns1_fb_p s1f s1b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns1_fb_n s1f s1b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns1_fbtg_n s1f ck0 s1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns1_fbtg_p s1f ck180 s1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* pass d1 on to its slot
Nr1_tg_n s1b ck180 r1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nr1_tg_p s1b ck0 r1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nr1_inv_p r1b r1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr1_inv_n r1b r1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr1_fb_p r1f r1b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr1_fb_n r1f r1b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr1_fbtg_n r1f ck0 r1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nr1_fbtg_p r1f ck180 r1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* capture d2 on the rise of ck180
Nm2_tg_n d2 ck0 m2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nm2_tg_p d2 ck180 m2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nm2_inv_p m2b m2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm2_inv_n m2b m2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm2_fb_p m2f m2b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm2_fb_n m2f m2b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm2_fbtg_n m2f ck180 m2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm2_fbtg_p m2f ck0 m2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d2 from the rise of ck180
Ns2_tg_n m2b ck180 s2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Ns2_tg_p m2b ck0 s2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Ns2_inv_p s2b s2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns2_inv_n s2b s2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns2_fb_p s2f s2b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns2_fb_n s2f s2b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns2_fbtg_n s2f ck0 s2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns2_fbtg_p s2f ck180 s2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* retime d2 while ck0 is high
Nr2_tg_n s2b ck0 r2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nr2_tg_p s2b ck180 r2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nr2_inv_p r2b r2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr2_inv_n r2b r2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr2_fb_p r2f r2b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr2_fb_n r2f r2b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr2_fbtg_n r2f ck180 r2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nr2_fbtg_p r2f ck0 r2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* capture d3 on the rise of ck180
Nm3_tg_n d3 ck0 m3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nm3_tg_p d3 ck180 m3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nm3_inv_p m3b m3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm3_inv_n m3b m3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nm3_fb_p m3f m3b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm3_fb_n m3f m3b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nm3_fbtg_n m3f ck180 m3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm3_fbtg_p m3f ck0 m3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d3 from the rise of ck180
Ns3_tg_n m3b ck180 s3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Ns3_tg_p m3b ck0 s3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Ns3_inv_p s3b s3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns3_inv_n s3b s3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Ns3_fb_p s3f s3b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns3_fb_n s3f s3b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Ns3_fbtg_n s3f ck0 s3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns3_fbtg_p s3f ck180 s3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* retime d3 while ck0 is high
Nr3_tg_n s3b ck0 r3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the input settles long before the latch closes
Nr3_tg_p s3b ck180 r3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS for a full-swing pass gate
Nr3_inv_p r3b r3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr3_inv_n r3b r3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, a whole slot of slack
Nr3_fb_p r3f r3b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr3_fb_n r3f r3b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, static against leakage at ss_hot
Nr3_fbtg_n r3f ck180 r3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nr3_fbtg_p r3f ck0 r3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* Each slot drives b through its own clocked inverter, so no slot sits lower in a shared stack than another.
* The opening clock is next to b in both stacks and the data device is at the rail, alike in every slot.

* slot 0, open while ck0 and ck270 are high
Nt0_n_open b ck0 t0_n1 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt0_n_close t0_n1 ck270 t0_n2 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt0_n_data t0_n2 r0f vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack
Nt0_p_open b ck180 t0_p1 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt0_p_close t0_p1 ck90 t0_p2 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt0_p_data t0_p2 r0f vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack

* slot 1, open while ck90 and ck0 are high
Nt1_n_open b ck90 t1_n1 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt1_n_close t1_n1 ck0 t1_n2 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt1_n_data t1_n2 r1f vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack
Nt1_p_open b ck270 t1_p1 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt1_p_close t1_p1 ck180 t1_p2 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt1_p_data t1_p2 r1f vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack

* slot 2, open while ck180 and ck90 are high
Nt2_n_open b ck180 t2_n1 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt2_n_close t2_n1 ck90 t2_n2 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt2_n_data t2_n2 r2f vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack
Nt2_p_open b ck0 t2_p1 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt2_p_close t2_p1 ck270 t2_p2 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt2_p_data t2_p2 r2f vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack

* slot 3, open while ck270 and ck180 are high
Nt3_n_open b ck270 t3_n1 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt3_n_close t3_n1 ck180 t3_n2 vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt3_n_data t3_n2 r3f vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack
Nt3_p_open b ck90 t3_p1 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 6 fins speed the merge node: data-dependent output jitter 7.3 ps rms at ss_hot against 10.5 with 2 fins
Nt3_p_close t3_p1 ck0 t3_p2 vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ equal to the opening device, so the 3-high stack conducts as one 2-fin device
Nt3_p_data t3_p2 r3f vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ data at the rail, settled a slot before the opening, sized with its stack

* output taper
Nc_p c b vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak pull-up puts the trip point low, so the slow rise of b is caught early
Nc_n c b vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ trip point below mid-supply, which evens the high time over the corners
Ne_p e c vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out about 3 with the NMOS, skewed with it
Ne_n e c vss vss nmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ strong pull-down hastens the rise of y, high time 119 to 128 ps over corners
Ny_p y e vdd vdd pmos_lvt nfin=36 l=21n asej={36*1e-15} adej={36*1e-15} psej={36*0.13u} pdej={36*0.13u} $ strong pull-up for the rise of y, 64 fins in all for the driver's 68 fF
Ny_n y e vss vss nmos_lvt nfin=28 l=21n asej={28*1e-15} adej={28*1e-15} psej={28*0.13u} pdej={28*0.13u} $ weaker pull-down, the fall of y follows the fast fall of b

* The latches load only ck0 and ck180, so idle inverters give ck90 and ck270 the same pin charge.
Ndummy_ck90_p dummy_ck90 ck90 vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the pin charge of the twelve latches on ck0 and ck180, set by simulation
Ndummy_ck90_n dummy_ck90 ck90 vss vss nmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the pin charge of the twelve latches on ck0 and ck180, set by simulation
Ndummy_ck270_p dummy_ck270 ck270 vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the pin charge of the twelve latches on ck0 and ck180, set by simulation
Ndummy_ck270_n dummy_ck270 ck270 vss vss nmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the pin charge of the twelve latches on ck0 and ck180, set by simulation

* wire loads
Cw_m0 m0 vss {0.15f*wire_scale*cap_scale}
Cw_m0b m0b vss {0.15f*wire_scale*cap_scale}
Cw_m0f m0f vss {0.15f*wire_scale*cap_scale}
Cw_s0 s0 vss {0.15f*wire_scale*cap_scale}
Cw_s0b s0b vss {0.15f*wire_scale*cap_scale}
Cw_s0f s0f vss {0.15f*wire_scale*cap_scale}
Cw_r0 r0 vss {0.15f*wire_scale*cap_scale}
Cw_r0b r0b vss {0.15f*wire_scale*cap_scale}
Cw_r0f r0f vss {0.15f*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
Cw_m1b m1b vss {0.15f*wire_scale*cap_scale}
Cw_m1f m1f vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_s1b s1b vss {0.15f*wire_scale*cap_scale}
Cw_s1f s1f vss {0.15f*wire_scale*cap_scale}
Cw_r1 r1 vss {0.15f*wire_scale*cap_scale}
Cw_r1b r1b vss {0.15f*wire_scale*cap_scale}
Cw_r1f r1f vss {0.15f*wire_scale*cap_scale}
Cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
Cw_m2b m2b vss {0.15f*wire_scale*cap_scale}
Cw_m2f m2f vss {0.15f*wire_scale*cap_scale}
Cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
Cw_s2b s2b vss {0.15f*wire_scale*cap_scale}
Cw_s2f s2f vss {0.15f*wire_scale*cap_scale}
Cw_r2 r2 vss {0.15f*wire_scale*cap_scale}
Cw_r2b r2b vss {0.15f*wire_scale*cap_scale}
Cw_r2f r2f vss {0.15f*wire_scale*cap_scale}
Cw_m3 m3 vss {0.15f*wire_scale*cap_scale}
Cw_m3b m3b vss {0.15f*wire_scale*cap_scale}
Cw_m3f m3f vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
Cw_s3b s3b vss {0.15f*wire_scale*cap_scale}
Cw_s3f s3f vss {0.15f*wire_scale*cap_scale}
Cw_r3 r3 vss {0.15f*wire_scale*cap_scale}
Cw_r3b r3b vss {0.15f*wire_scale*cap_scale}
Cw_r3f r3f vss {0.15f*wire_scale*cap_scale}
Cw_t0_n1 t0_n1 vss {0.15f*wire_scale*cap_scale}
Cw_t0_n2 t0_n2 vss {0.15f*wire_scale*cap_scale}
Cw_t0_p1 t0_p1 vss {0.15f*wire_scale*cap_scale}
Cw_t0_p2 t0_p2 vss {0.15f*wire_scale*cap_scale}
Cw_t1_n1 t1_n1 vss {0.15f*wire_scale*cap_scale}
Cw_t1_n2 t1_n2 vss {0.15f*wire_scale*cap_scale}
Cw_t1_p1 t1_p1 vss {0.15f*wire_scale*cap_scale}
Cw_t1_p2 t1_p2 vss {0.15f*wire_scale*cap_scale}
Cw_t2_n1 t2_n1 vss {0.15f*wire_scale*cap_scale}
Cw_t2_n2 t2_n2 vss {0.15f*wire_scale*cap_scale}
Cw_t2_p1 t2_p1 vss {0.15f*wire_scale*cap_scale}
Cw_t2_p2 t2_p2 vss {0.15f*wire_scale*cap_scale}
Cw_t3_n1 t3_n1 vss {0.15f*wire_scale*cap_scale}
Cw_t3_n2 t3_n2 vss {0.15f*wire_scale*cap_scale}
Cw_t3_p1 t3_p1 vss {0.15f*wire_scale*cap_scale}
Cw_t3_p2 t3_p2 vss {0.15f*wire_scale*cap_scale}
Cw_b b vss {0.15f*wire_scale*cap_scale}
Cw_c c vss {0.15f*wire_scale*cap_scale}
Cw_e e vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}
Cw_dummy_ck90 dummy_ck90 vss {0.15f*wire_scale*cap_scale}
Cw_dummy_ck270 dummy_ck270 vss {0.15f*wire_scale*cap_scale}

.ends mux4
