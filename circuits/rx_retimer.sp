* Slicer retimer pair
.subckt rx_retimer d ck ckb q0 q1 vdd vss

* Each flip-flop makes the complement of its own clock locally. The buffer's ck and ckb can overlap by
* 10 ps or more, and a flop clocked by both then passes new data through master and slave at once.
* Flop 0 samples on the rise of ck, flop 1 on the rise of ckb.
* Neither latch has a keeper. Each holds its node by charge for the 250 ps that it is closed, and the
* output inverter drives q for the whole 500 ps.

* local clock complements
Nck0_inv_p c0n ck vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ two pass-gate fins and a wire of load, keeps the master-slave overlap near 3 ps
Nck0_inv_n c0n ck vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ two pass-gate fins and a wire of load, keeps the master-slave overlap near 3 ps
Nck1_inv_p c1n ckb vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as flop 0
Nck1_inv_n c1n ckb vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as flop 0

* flop 0 master, transparent while ck is low
Na0_tg_n d c0n a0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the slicer latch holds d for 250 ps
Na0_tg_p d ck a0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Na0_inv_p a0b a0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate
Na0_inv_n a0b a0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate

* flop 0 slave, transparent while ck is high
Nb0_tg_n a0b ck b0 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the master settles 125 ps before the edge
Nb0_tg_p a0b c0n b0 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nb0_inv_p q0 b0 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps
Nb0_inv_n q0 b0 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps

* flop 1 master, transparent while ckb is low
Na1_tg_n d c1n a1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the slicer latch holds d for 250 ps
Na1_tg_p d ckb a1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Na1_inv_p a1b a1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate
Na1_inv_n a1b a1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest device, drives one pass gate

* flop 1 slave, transparent while ckb is high
Nb1_tg_n a1b ckb b1 vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ smallest pass gate, the master settles 125 ps before the edge
Nb1_tg_p a1b c1n b1 vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nb1_inv_p q1 b1 vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps
Nb1_inv_n q1 b1 vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives one logic flip-flop input and its wire within a few ps

* logic input pins, the gate of a 1-fin inverter each
Cpin_q0 q0 vss {0.09f*cap_scale}
Cpin_q1 q1 vss {0.09f*cap_scale}

* wire loads
Cw_c0n c0n vss {0.15f*wire_scale*cap_scale}
Cw_c1n c1n vss {0.15f*wire_scale*cap_scale}
Cw_a0 a0 vss {0.15f*wire_scale*cap_scale}
Cw_a0b a0b vss {0.15f*wire_scale*cap_scale}
Cw_b0 b0 vss {0.15f*wire_scale*cap_scale}
Cw_q0 q0 vss {0.15f*wire_scale*cap_scale}
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_a1b a1b vss {0.15f*wire_scale*cap_scale}
Cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
.ends rx_retimer
