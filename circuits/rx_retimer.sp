* Slicer retimer pair
.subckt rx_retimer d ck ckb q0 q1 vdd vss

* Each flip-flop makes the complement of its own clock locally. The buffer's ck and ckb can overlap by
* 10 ps or more, and a flop clocked by both then passes new data through master and slave at once.
* Flop 0 samples on the rise of ck, flop 1 on the rise of ckb.

* local clock complements
Nck0_inv_p c0n ck vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 4 gate fins of load, keeps the master-slave overlap near 3 ps
Nck0_inv_n c0n ck vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 4 gate fins of load, keeps the master-slave overlap near 3 ps
Nck1_inv_p c1n ckb vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as flop 0
Nck1_inv_n c1n ckb vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as flop 0

* flop 0 master, transparent while ck is low
Na0_tg_n d c0n a0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the slicer latch holds d for 250 ps
Na0_tg_p d ck a0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Na0_inv_p a0b a0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate and a keeper
Na0_inv_n a0b a0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate and a keeper
Na0_fb_p a0f a0b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Na0_fb_n a0f a0b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Na0_fbtg_n a0f ck a0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the master holds
Na0_fbtg_p a0f c0n a0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the master holds

* flop 0 slave, transparent while ck is high
Nb0_tg_n a0b ck b0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the master settles 125 ps before the edge
Nb0_tg_p a0b c0n b0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nb0_inv_p q0 b0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps
Nb0_inv_n q0 b0 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps
Nb0_fb_p b0f q0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Nb0_fb_n b0f q0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Nb0_fbtg_n b0f c0n b0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the slave holds
Nb0_fbtg_p b0f ck b0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the slave holds

* flop 1 master, transparent while ckb is low
Na1_tg_n d c1n a1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the slicer latch holds d for 250 ps
Na1_tg_p d ckb a1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Na1_inv_p a1b a1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate and a keeper
Na1_inv_n a1b a1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate and a keeper
Na1_fb_p a1f a1b vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Na1_fb_n a1f a1b vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Na1_fbtg_n a1f ckb a1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the master holds
Na1_fbtg_p a1f c1n a1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the master holds

* flop 1 slave, transparent while ckb is high
Nb1_tg_n a1b ckb b1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the master settles 125 ps before the edge
Nb1_tg_p a1b c1n b1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nb1_inv_p q1 b1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps
Nb1_inv_n q1 b1 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps
Nb1_fb_p b1f q1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Nb1_fb_n b1f q1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, holds the node against leakage at ss_hot
Nb1_fbtg_n b1f c1n b1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the slave holds
Nb1_fbtg_p b1f ckb b1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ closes the loop while the slave holds

* logic input pins, one flip-flop D pin of the receive logic each
Nload0_p load0 q0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ stands for the D pin of the logic's second flip-flop
Nload0_n load0 q0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ stands for the D pin of the logic's second flip-flop
Nload1_p load1 q1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ stands for the D pin of the logic's second flip-flop
Nload1_n load1 q1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ stands for the D pin of the logic's second flip-flop

* wire loads
Cw_c0n c0n vss {0.15f*wire_scale*cap_scale}
Cw_c1n c1n vss {0.15f*wire_scale*cap_scale}
Cw_a0 a0 vss {0.15f*wire_scale*cap_scale}
Cw_a0b a0b vss {0.15f*wire_scale*cap_scale}
Cw_a0f a0f vss {0.15f*wire_scale*cap_scale}
Cw_b0 b0 vss {0.15f*wire_scale*cap_scale}
Cw_b0f b0f vss {0.15f*wire_scale*cap_scale}
Cw_q0 q0 vss {0.15f*wire_scale*cap_scale}
Cw_load0 load0 vss {0.15f*wire_scale*cap_scale}
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_a1b a1b vss {0.15f*wire_scale*cap_scale}
Cw_a1f a1f vss {0.15f*wire_scale*cap_scale}
Cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
Cw_b1f b1f vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
Cw_load1 load1 vss {0.15f*wire_scale*cap_scale}
.ends rx_retimer
