* Slicer clock buffer
.subckt slicer_clock_buffer in clk clkb rck0 rck0b rck1 rck1b vdd vss

* input stage
Nip n1 in vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ one spine tap, sharpens the spine edge with fan-out 4
Nin n1 in vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ equal to the PMOS, trip near the spine's mid level

* true phase, two inverters
Nap a n1 vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ fan-out 3 into the clk driver
Nan a n1 vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ fan-out 3 into the clk driver
Nkp clk a vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ three slicer clock pins and six latch gates, about 10 fF
Nkn clk a vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ three slicer clock pins and six latch gates, about 10 fF

* complement phase, pass gate in place of an inverter
Ngn n1 vdd b vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, matches the delay of the 6-fin inverter
Ngp n1 vss b vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, matches the delay of the 6-fin inverter
Nbp clkb b vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ same load as clk
Nbn clkb b vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ same load as clk

* cross-coupled aligners
Nx1p b a vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx1n b a vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx2p a b vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx2n a b vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx3p clkb clk vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quarter of the driver, aligns the crossings at the pins
Nx3n clkb clk vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quarter of the driver, aligns the crossings at the pins
Nx4p clk clkb vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quarter of the driver, aligns the crossings at the pins
Nx4n clk clkb vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quarter of the driver, aligns the crossings at the pins

* divider master, open while clk is high
Nmtn qb clk m1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on clk and clkb
Nmtp qb clkb m1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on clk and clkb
Nm1p m2 m1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nm1n m2 m1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nm2p m3 m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nm2n m3 m2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nmfn m3 clkb m1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads
Nmfp m3 clk m1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads

* divider slave, open while clk is low
Nstn m2 clkb s1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on clk and clkb
Nstp m2 clk s1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on clk and clkb
Ns1p s2 s1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Ns1n s2 s1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Ns2p s3 s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Ns2n s3 s2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nsfn s3 clk s1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads
Nsfp s3 clkb s1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads

* toggle feedback
Nqp qb s2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives the master input and the rck1 latch
Nqn qb s2 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives the master input and the rck1 latch

* even retimer clocks
Nr0p rck0 qb vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr0n rck0 qb vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr0bp rck0b s2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr0bn rck0b s2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins

* rck1 latch, open while clk is high
Nltn qb clk l1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on clk and clkb
Nltp qb clkb l1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on clk and clkb
Nl1p l2 l1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nl1n l2 l1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nl2p l3 l2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nl2n l3 l2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nlfn l3 clkb l1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads
Nlfp l3 clk l1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads

* odd retimer clocks
Nr1p rck1 l1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr1n rck1 l1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr1bp rck1b l2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr1bn rck1b l2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins

* wire loads
Cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
Cw_a a vss {0.15f*wire_scale*cap_scale}
Cw_b b vss {0.15f*wire_scale*cap_scale}
Cw_clk clk vss {0.15f*wire_scale*cap_scale}
Cw_clkb clkb vss {0.15f*wire_scale*cap_scale}
Cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
Cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
Cw_m3 m3 vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
Cw_qb qb vss {0.15f*wire_scale*cap_scale}
Cw_l1 l1 vss {0.15f*wire_scale*cap_scale}
Cw_l2 l2 vss {0.15f*wire_scale*cap_scale}
Cw_l3 l3 vss {0.15f*wire_scale*cap_scale}
Cw_rck0 rck0 vss {0.15f*wire_scale*cap_scale}
Cw_rck0b rck0b vss {0.15f*wire_scale*cap_scale}
Cw_rck1 rck1 vss {0.15f*wire_scale*cap_scale}
Cw_rck1b rck1b vss {0.15f*wire_scale*cap_scale}
.ends slicer_clock_buffer
