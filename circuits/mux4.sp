* Quarter-rate 4:1 mux

.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss

* capture d0 while ck180 is low
Nm0_tg_n d0 ck0 m0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Nm0_tg_p d0 ck180 m0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nm0_inv_p m0b m0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm0_inv_n m0b m0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm0_fb_p m0f m0b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm0_fb_n m0f m0b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm0_fbtg_n m0f ck180 m0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm0_fbtg_p m0f ck0 m0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d0 from the rise of ck180
Ns0_tg_n m0b ck180 s0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Ns0_tg_p m0b ck0 s0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Ns0_inv_p s0b s0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns0_inv_n s0b s0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns0_fb_p s0f s0b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns0_fb_n s0f s0b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns0_fbtg_n s0f ck0 s0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns0_fbtg_p s0f ck180 s0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* capture d1 while ck180 is low
Nm1_tg_n d1 ck0 m1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Nm1_tg_p d1 ck180 m1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nm1_inv_p m1b m1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm1_inv_n m1b m1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm1_fb_p m1f m1b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm1_fb_n m1f m1b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm1_fbtg_n m1f ck180 m1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm1_fbtg_p m1f ck0 m1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d1 from the rise of ck180
Ns1_tg_n m1b ck180 s1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Ns1_tg_p m1b ck0 s1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Ns1_inv_p s1b s1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns1_inv_n s1b s1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns1_fb_p s1f s1b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns1_fb_n s1f s1b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns1_fbtg_n s1f ck0 s1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns1_fbtg_p s1f ck180 s1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* capture d2 while ck180 is low
Nm2_tg_n d2 ck0 m2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Nm2_tg_p d2 ck180 m2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nm2_inv_p m2b m2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm2_inv_n m2b m2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm2_fb_p m2f m2b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm2_fb_n m2f m2b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm2_fbtg_n m2f ck180 m2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm2_fbtg_p m2f ck0 m2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d2 from the rise of ck180
Ns2_tg_n m2b ck180 s2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Ns2_tg_p m2b ck0 s2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Ns2_inv_p s2b s2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns2_inv_n s2b s2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns2_fb_p s2f s2b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns2_fb_n s2f s2b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns2_fbtg_n s2f ck0 s2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns2_fbtg_p s2f ck180 s2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* Retime d2 while ck0 is high, which holds the ck180 sample through slot 2.
Nr2_tg_n s2b ck0 r2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Nr2_tg_p s2b ck180 r2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nr2_inv_p r2b r2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nr2_inv_n r2b r2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nr2_fb_p r2f r2b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nr2_fb_n r2f r2b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nr2_fbtg_n r2f ck180 r2 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nr2_fbtg_p r2f ck0 r2 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* capture d3 while ck180 is low
Nm3_tg_n d3 ck0 m3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Nm3_tg_p d3 ck180 m3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nm3_inv_p m3b m3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm3_inv_n m3b m3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nm3_fb_p m3f m3b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm3_fb_n m3f m3b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nm3_fbtg_n m3f ck180 m3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nm3_fbtg_p m3f ck0 m3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* hold d3 from the rise of ck180
Ns3_tg_n m3b ck180 s3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Ns3_tg_p m3b ck0 s3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Ns3_inv_p s3b s3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns3_inv_n s3b s3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Ns3_fb_p s3f s3b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns3_fb_n s3f s3b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Ns3_fbtg_n s3f ck0 s3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Ns3_fbtg_p s3f ck180 s3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* Retime d3 while ck0 is high, which holds the ck180 sample through slot 3.
Nr3_tg_n s3b ck0 r3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the driving node settles long before the slot
Nr3_tg_p s3b ck180 r3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nr3_inv_p r3b r3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nr3_inv_n r3b r3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, one slot of slack
Nr3_fb_p r3f r3b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nr3_fb_n r3f r3b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage
Nr3_fbtg_n r3f ck180 r3 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds
Nr3_fbtg_p r3f ck0 r3 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the latch holds

* The slot gates take inverted data (s0f, s1f, r2b, r3b), so y is in phase with d after the odd taper.

* slot 0 gate
Na0_p_open a0 ck0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na0_p_data a0 s0f vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na0_p_close a0 ck270 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na0_n_open a0 ck0 a0_1 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ opening clock on top because it switches last
Na0_n_data a0_1 s0f a0_2 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps
Na0_n_close a0_2 ck270 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps

* slot 1 gate
Na1_p_open a1 ck90 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na1_p_data a1 s1f vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na1_p_close a1 ck0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na1_n_open a1 ck90 a1_1 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ opening clock on top because it switches last
Na1_n_data a1_1 s1f a1_2 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps
Na1_n_close a1_2 ck0 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps

* slot 2 gate
Na2_p_open a2 ck180 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na2_p_data a2 r2b vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na2_p_close a2 ck90 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na2_n_open a2 ck180 a2_1 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ opening clock on top because it switches last
Na2_n_data a2_1 r2b a2_2 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps
Na2_n_close a2_2 ck90 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps

* slot 3 gate
Na3_p_open a3 ck270 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na3_p_data a3 r3b vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na3_p_close a3 ck180 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ about half the strength of the 3-fin stack
Na3_n_open a3 ck270 a3_1 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ opening clock on top because it switches last
Na3_n_data a3_1 r3b a3_2 vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps
Na3_n_close a3_2 ck180 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ three in series, 3 fins keep the opening edge near 10 ps

* merge the slots
Nb_p0 b a0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ one slot at a time pulls up
Nb_p1 b a1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ one slot at a time pulls up
Nb_p2 b a2 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ one slot at a time pulls up
Nb_p3 b a3 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ one slot at a time pulls up
Nb_n0 b a0 b_1 vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ four in series, 4 fins for a pull-down near one 1-fin inverter
Nb_n1 b_1 a1 b_2 vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ four in series, 4 fins for a pull-down near one 1-fin inverter
Nb_n2 b_2 a2 b_3 vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ four in series, 4 fins for a pull-down near one 1-fin inverter
Nb_n3 b_3 a3 vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ four in series, 4 fins for a pull-down near one 1-fin inverter

* output taper
Nc_p c b vdd vdd pmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ fan-out 3 from the merge gate
Nc_n c b vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ fan-out 3 from the merge gate
Ne_p e c vdd vdd pmos_lvt nfin=10 l=21n asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ fan-out 3.3
Ne_n e c vss vss nmos_lvt nfin=10 l=21n asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ fan-out 3.3
Ny_p y e vdd vdd pmos_lvt nfin=32 l=21n asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ fan-out 3.2, drives 48 slice inputs, about 30 fF
Ny_n y e vss vss nmos_lvt nfin=32 l=21n asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ fan-out 3.2, drives 48 slice inputs, about 30 fF

* Load ck90 and ck270 with idle inverters as the latches load ck0 and ck180, so all four phases see one pin capacitance.
Ndummy_ck90_p dummy_ck90 ck90 vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ matches the charge of ten latch pass gates on ck0 and ck180, set by simulation
Ndummy_ck90_n dummy_ck90 ck90 vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ matches the charge of ten latch pass gates on ck0 and ck180, set by simulation
Ndummy_ck270_p dummy_ck270 ck270 vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ matches the charge of ten latch pass gates on ck0 and ck180, set by simulation
Ndummy_ck270_n dummy_ck270 ck270 vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ matches the charge of ten latch pass gates on ck0 and ck180, set by simulation

* wire loads
Cw_m0 m0 vss {0.15f*wire_scale*cap_scale}
Cw_m0b m0b vss {0.15f*wire_scale*cap_scale}
Cw_m0f m0f vss {0.15f*wire_scale*cap_scale}
Cw_s0 s0 vss {0.15f*wire_scale*cap_scale}
Cw_s0b s0b vss {0.15f*wire_scale*cap_scale}
Cw_s0f s0f vss {0.15f*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
Cw_m1b m1b vss {0.15f*wire_scale*cap_scale}
Cw_m1f m1f vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_s1b s1b vss {0.15f*wire_scale*cap_scale}
Cw_s1f s1f vss {0.15f*wire_scale*cap_scale}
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
Cw_a0 a0 vss {0.15f*wire_scale*cap_scale}
Cw_a0_1 a0_1 vss {0.15f*wire_scale*cap_scale}
Cw_a0_2 a0_2 vss {0.15f*wire_scale*cap_scale}
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_a1_1 a1_1 vss {0.15f*wire_scale*cap_scale}
Cw_a1_2 a1_2 vss {0.15f*wire_scale*cap_scale}
Cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
Cw_a2_1 a2_1 vss {0.15f*wire_scale*cap_scale}
Cw_a2_2 a2_2 vss {0.15f*wire_scale*cap_scale}
Cw_a3 a3 vss {0.15f*wire_scale*cap_scale}
Cw_a3_1 a3_1 vss {0.15f*wire_scale*cap_scale}
Cw_a3_2 a3_2 vss {0.15f*wire_scale*cap_scale}
Cw_b b vss {0.15f*wire_scale*cap_scale}
Cw_b_1 b_1 vss {0.15f*wire_scale*cap_scale}
Cw_b_2 b_2 vss {0.15f*wire_scale*cap_scale}
Cw_b_3 b_3 vss {0.15f*wire_scale*cap_scale}
Cw_c c vss {0.15f*wire_scale*cap_scale}
Cw_e e vss {0.15f*wire_scale*cap_scale}
Cw_y y vss {0.15f*wire_scale*cap_scale}

Cw_dummy_ck90 dummy_ck90 vss {0.15f*wire_scale*cap_scale}
Cw_dummy_ck270 dummy_ck270 vss {0.15f*wire_scale*cap_scale}

.ends mux4
