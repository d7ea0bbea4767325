* Slicer clock buffer
.subckt slicer_clock_buffer in clk clkb rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3 vdd vss

* input stage
Nip n1 in vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ one spine tap, one fin under the NMOS and the trim stage's extra PMOS fin centre the mid-code high time over the corners
Nin n1 in vss vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ one spine tap, a light load on the spine

* trim stage
Ntp a n1 vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fixed pull-up, one fin over the pull-down centres the code-8 high time over the corners
Ntn a n1 vss vss nmos_lvt l=21n nfin=7 asej={7*1e-15} adej={7*1e-15} psej={7*0.13u} pdej={7*0.13u} $ fixed pull-down, the pair about as strong as the trim legs keeps the steps even

* A PMOS leg conducts while its bit is low and an NMOS leg while it is high. Each code step moves one
* unit of drive from the pull-up of node a to its pull-down, which lengthens the high time of clk.
Nu0p a n1 up0 vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ trim weight 1, one fin a unit
Ne0p up0 duty0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu0n a n1 dn0 vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ trim weight 1, one fin a unit
Ne0n dn0 duty0 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu1p a n1 up1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ trim weight 2, one fin a unit
Ne1p up1 duty1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu1n a n1 dn1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ trim weight 2, one fin a unit
Ne1n dn1 duty1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu2p a n1 up2 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ trim weight 4, one fin a unit
Ne2p up2 duty2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu2n a n1 dn2 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ trim weight 4, one fin a unit
Ne2n dn2 duty2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu3p a n1 up3 vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ trim weight 8, one fin a unit
Ne3p up3 duty3 vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ enable at the rail, so the load on a does not move with the code
Nu3n a n1 dn3 vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ trim weight 8, one fin a unit
Ne3n dn3 duty3 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ enable at the rail, so the load on a does not move with the code

* clk phase, pass gate in place of an inverter
Ngn a vdd b vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, matches the delay of the clkb pre-driver
Ngp a vss b vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, pairs with the NMOS
Nkp clk b vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ about 4 fF of slicer and divider pins, two fins over the NMOS for equal edges
Nkn clk b vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ about 4 fF of slicer and divider pins

* clkb phase, two inverters
Ncp c a vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ fan-out 4 into the clkb driver
Ncn c a vss vss nmos_lvt l=21n nfin=3 asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ fan-out 4 into the clkb driver
Nbp clkb c vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ same pins as clk
Nbn clkb c vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same pins as clk

* cross-coupled aligners
Nx1p c b vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx1n c b vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx2p b c vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx2n b c vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak, pulls the two phases to cross together
Nx3p clkb clk vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ quarter of the NMOS driver, aligns the crossings at the pins
Nx3n clkb clk vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ quarter of the NMOS driver, aligns the crossings at the pins
Nx4p clk clkb vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ quarter of the NMOS driver, aligns the crossings at the pins
Nx4n clk clkb vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ quarter of the NMOS driver, aligns the crossings at the pins

* divider clocks
* The divider and the rck1 latch are clocked by inverters of their own and not by clk and clkb. Their pass
* gates load a clock by an amount that follows the divider state, which made alternate periods of clk differ
* by 0.36 ps at ss_hot.
Ndkp dclk b vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ twelve pass gate fins, light load on b
Ndkn dclk b vss vss nmos_lvt l=21n nfin=3 asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ twelve pass gate fins, light load on b
Ndbp dclkb c vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ twelve pass gate fins, light load on c
Ndbn dclkb c vss vss nmos_lvt l=21n nfin=3 asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ twelve pass gate fins, light load on c

* divider master, open while clk is high
Nmtn qb dclk m1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on dclk and dclkb
Nmtp qb dclkb m1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on dclk and dclkb
Nm1p m2 m1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nm1n m2 m1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nm2p m3 m2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nm2n m3 m2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nmfn m3 dclkb m1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads
Nmfp m3 dclk m1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads

* divider slave, open while clk is low
Nstn m2 dclkb s1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on dclk and dclkb
Nstp m2 dclk s1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on dclk and dclkb
Ns1p s2 s1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Ns1n s2 s1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Ns2p s3 s2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Ns2n s3 s2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nsfn s3 dclk s1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads
Nsfp s3 dclkb s1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads

* toggle feedback
Nqp qb s2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives the master input and the rck1 latch
Nqn qb s2 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ drives the master input and the rck1 latch

* even retimer clocks
Nr0p rck0 qb vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr0n rck0 qb vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr0bp rck0b s2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr0bn rck0b s2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins

* rck1 latch, open while clk is high
Nltn qb dclk l1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on dclk and dclkb
Nltp qb dclkb l1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pass gate, equal fins on dclk and dclkb
Nl1p l2 l1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nl1n l2 l1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ latch forward inverter
Nl2p l3 l2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nl2n l3 l2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ keeper, smallest
Nlfn l3 dclkb l1 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads
Nlfp l3 dclk l1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ keeper gate, balances the clock loads

* odd retimer clocks
Nr1p rck1 l1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr1n rck1 l1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr1bp rck1b l2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins
Nr1bn rck1b l2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ three retimer clock pins

* wire loads
Cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
Cw_a a vss {0.15f*wire_scale*cap_scale}
Cw_up0 up0 vss {0.15f*wire_scale*cap_scale}
Cw_up1 up1 vss {0.15f*wire_scale*cap_scale}
Cw_up2 up2 vss {0.15f*wire_scale*cap_scale}
Cw_up3 up3 vss {0.15f*wire_scale*cap_scale}
Cw_dn0 dn0 vss {0.15f*wire_scale*cap_scale}
Cw_dn1 dn1 vss {0.15f*wire_scale*cap_scale}
Cw_dn2 dn2 vss {0.15f*wire_scale*cap_scale}
Cw_dn3 dn3 vss {0.15f*wire_scale*cap_scale}
Cw_b b vss {0.15f*wire_scale*cap_scale}
Cw_c c vss {0.15f*wire_scale*cap_scale}
Cw_clk clk vss {0.15f*wire_scale*cap_scale}
Cw_clkb clkb vss {0.15f*wire_scale*cap_scale}
Cw_dclk dclk vss {0.15f*wire_scale*cap_scale}
Cw_dclkb dclkb vss {0.15f*wire_scale*cap_scale}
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
