* Receive phase interpolator
.subckt rx_phase_interpolator i q out code0 code1 code2 code3 code4 code5 code6 rst vdd vss

* code complements
Ncb0p cb0 code0 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb0n cb0 code0 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb1p cb1 code1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb1n cb1 code1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb2p cb2 code2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb2n cb2 code2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb3p cb3 code3 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb3n cb3 code3 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb4p cb4 code4 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb4n cb4 code4 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb5p cb5 code5 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb5n cb5 code5 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb6p cb6 code6 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges
Ncb6n cb6 code6 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, holds the switch gates against the arm edges

* Gate the extra units of bits 2 and 3. They join the weighting in the upper half of each quadrant only
* and sit on arm A below it.
Ng2pa gb2 code2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng2pb gb2 code4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng2na gb2 code2 gs2 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng2nb gs2 code4 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng2ip g2 gb2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static, drives two unit switches of one or two fins
Ng2in g2 gb2 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static, drives two unit switches of one or two fins
Ng3pa gb3 code3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng3pb gb3 code4 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng3na gb3 code3 gs3 vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng3nb gs3 code4 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NAND
Ng3ip g3 gb3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static, drives two unit switches of one or two fins
Ng3in g3 gb3 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static, drives two unit switches of one or two fins

* Split i and q into true and complement, one gate delay each. Cross-coupled aligners between the two outputs
* were left out, because they shortened the high time of the mixed clock by 3.3 ps at ss_hot.
Nign it vdd i vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, stands in for an inverter so both outputs are one gate late
Nigp it vss i vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, pairs with the NMOS
Nicp ic i vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nicn ic i vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nqgn qt vdd q vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, stands in for an inverter so both outputs are one gate late
Nqgp qt vss q vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, pairs with the NMOS
Nqcp qc q vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nqcn qc q vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate

* Pick the phase pair with code5. Every phase drives two of these gates, so i and q see equal loads.
Nx0an x0 cb5 it vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx0ap x0 code5 it vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx0bn x0 code5 qt vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx0bp x0 cb5 qt vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx1an x1 cb5 ic vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx1ap x1 code5 ic vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx1bn x1 code5 qc vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Nx1bp x1 cb5 qc vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny0an y0 cb5 qt vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny0ap y0 code5 qt vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny0bn y0 code5 ic vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny0bp y0 cb5 ic vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny1an y1 cb5 qc vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny1ap y1 code5 qc vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny1bn y1 code5 it vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage
Ny1bp y1 cb5 it vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ quadrant select, as strong as the split stage

* pick the polarity with code6
Napan ap cb6 x0 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Napap ap code6 x0 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Napbn ap code6 x1 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Napbp ap cb6 x1 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nanan an cb6 x1 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nanap an code6 x1 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nanbn an code6 x0 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nanbp an cb6 x0 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbpan bp cb6 y0 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbpap bp code6 y0 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbpbn bp code6 y1 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbpbp bp cb6 y1 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbnan bn cb6 y1 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbnap bn code6 y1 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbnbn bn code6 y0 vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level
Nbnbp bn cb6 y0 vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ polarity select, same as the first level

* buffer the four arms
Nap1p apd ap vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nap1n apd ap vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nap2p ax apd vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nap2n ax apd vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nbp1p bpd bp vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nbp1n bpd bp vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nbp2p bx bpd vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nbp2n bx bpd vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nan1p and an vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nan1n and an vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nan2p acx and vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nan2n acx and vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nbn1p bnd bn vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nbn1n bnd bn vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ fan-out 4 into the arm driver, light load on the select gates
Nbn2p bcx bnd vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units
Nbn2n bcx bnd vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ arm driver, droop about 1 % under the units

* Weight the true arms. A unit whose control is low takes arm A and a unit whose control is high takes
* arm B. The weights are shaped rather than binary, from the code sweeps at tt and ss_hot, and the switch
* fins follow the unit conductance, so every switch is the same share of its resistor.
Nwp0an wp0 cb0 ax vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm A, fins follow the conductance
Nwp0ap wp0 code0 ax vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm A, fins follow the conductance
Nwp0bn wp0 code0 bx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm B
Nwp0bp wp0 cb0 bx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm B
Rwp0 wp0 mixp {282.5k*res_scale}
Nwp1an wp1 cb1 ax vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm A, fins follow the conductance
Nwp1ap wp1 code1 ax vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm A, fins follow the conductance
Nwp1bn wp1 code1 bx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm B
Nwp1bp wp1 cb1 bx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm B
Rwp1 wp1 mixp {137k*res_scale}
Nwp2an wp2 cb2 ax vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm A, fins follow the conductance
Nwp2ap wp2 code2 ax vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm A, fins follow the conductance
Nwp2bn wp2 code2 bx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm B
Nwp2bp wp2 cb2 bx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm B
Rwp2 wp2 mixp {74.34k*res_scale}
Nwp3an wp3 cb3 ax vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm A, fins follow the conductance
Nwp3ap wp3 code3 ax vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm A, fins follow the conductance
Nwp3bn wp3 code3 bx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm B
Nwp3bp wp3 cb3 bx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm B
Rwp3 wp3 mixp {35.8k*res_scale}
Nwp4an wp4 cb4 ax vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm A, fins follow the conductance
Nwp4ap wp4 code4 ax vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm A, fins follow the conductance
Nwp4bn wp4 code4 bx vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm B
Nwp4bp wp4 cb4 bx vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm B
Rwp4 wp4 mixp {17.7k*res_scale}
Nwpe2an wpe2 gb2 ax vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm A, fins follow the conductance
Nwpe2ap wpe2 g2 ax vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm A, fins follow the conductance
Nwpe2bn wpe2 g2 bx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm B
Nwpe2bp wpe2 gb2 bx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm B
Rwpe2 wpe2 mixp {331.7k*res_scale}
Nwpe3an wpe3 gb3 ax vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm A, fins follow the conductance
Nwpe3ap wpe3 g3 ax vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm A, fins follow the conductance
Nwpe3bn wpe3 g3 bx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm B
Nwpe3bp wpe3 gb3 bx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm B
Rwpe3 wpe3 mixp {187k*res_scale}
Nwpfan wpf vdd ax vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ always on, 64.9 of 1024 from arm A
Nwpfap wpf vss ax vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ always on, 64.9 of 1024 from arm A
Rwpf wpf mixp {126.2k*res_scale}

* weight the complement arms the same way
Nwn0an wn0 cb0 acx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm A, fins follow the conductance
Nwn0ap wn0 code0 acx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm A, fins follow the conductance
Nwn0bn wn0 code0 bcx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm B
Nwn0bp wn0 cb0 bcx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 29 of 1024 from arm B
Rwn0 wn0 mixn {282.5k*res_scale}
Nwn1an wn1 cb1 acx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm A, fins follow the conductance
Nwn1ap wn1 code1 acx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm A, fins follow the conductance
Nwn1bn wn1 code1 bcx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm B
Nwn1bp wn1 cb1 bcx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 59.8 of 1024 from arm B
Rwn1 wn1 mixn {137k*res_scale}
Nwn2an wn2 cb2 acx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm A, fins follow the conductance
Nwn2ap wn2 code2 acx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm A, fins follow the conductance
Nwn2bn wn2 code2 bcx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm B
Nwn2bp wn2 cb2 bcx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 110.2 of 1024 from arm B
Rwn2 wn2 mixn {74.34k*res_scale}
Nwn3an wn3 cb3 acx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm A, fins follow the conductance
Nwn3ap wn3 code3 acx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm A, fins follow the conductance
Nwn3bn wn3 code3 bcx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm B
Nwn3bp wn3 cb3 bcx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 228.8 of 1024 from arm B
Rwn3 wn3 mixn {35.8k*res_scale}
Nwn4an wn4 cb4 acx vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm A, fins follow the conductance
Nwn4ap wn4 code4 acx vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm A, fins follow the conductance
Nwn4bn wn4 code4 bcx vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm B
Nwn4bp wn4 cb4 bcx vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ 462.8 of 1024 from arm B
Rwn4 wn4 mixn {17.7k*res_scale}
Nwne2an wne2 gb2 acx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm A, fins follow the conductance
Nwne2ap wne2 g2 acx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm A, fins follow the conductance
Nwne2bn wne2 g2 bcx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm B
Nwne2bp wne2 gb2 bcx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 24.7 of 1024 from arm B
Rwne2 wne2 mixn {331.7k*res_scale}
Nwne3an wne3 gb3 acx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm A, fins follow the conductance
Nwne3ap wne3 g3 acx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm A, fins follow the conductance
Nwne3bn wne3 g3 bcx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm B
Nwne3bp wne3 gb3 bcx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 43.8 of 1024 from arm B
Rwne3 wne3 mixn {187k*res_scale}
Nwnfan wnf vdd acx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ always on, 64.9 of 1024 from arm A
Nwnfap wnf vss acx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ always on, 64.9 of 1024 from arm A
Rwnf wnf mixn {126.2k*res_scale}

* Set the mixing poles. The units in parallel (8 kOhm) and Cmix give the main pole, and the 20 kOhm into
* the comparator gates adds one of about 16 ps, which evens the steps across a quadrant.
Cmixp mixp vss {3.3f*cap_scale}
Cmixn mixn vss {3.3f*cap_scale}
Rcmpp mixp cmpp {20k*res_scale}
Rcmpn mixn cmpn {20k*res_scale}

* short the mixing nodes together while rst is high
Nrbp rstb rst vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static
Nrbn rstb rst vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static
Nrstn mixp rst mixn vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ pulls the two nodes together within a few tens of ps
Nrstp mixp rstb mixn vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ pulls the two nodes together within a few tens of ps

* Compare the two mixing nodes. Each stage loads its outputs with diode-connected and cross-coupled inverters,
* which hold the output common mode at the inverter trip and leave the gain to the difference of the inputs.
Ncmp1pp k1p cmpp vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp1pn k1p cmpp vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp1np k1n cmpn vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp1nn k1n cmpn vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp1dpp k1p k1p vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp1dpn k1p k1p vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp1dnp k1n k1n vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp1dnn k1n k1n vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp1xpp k1p k1n vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp1xpn k1p k1n vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp1xnp k1n k1p vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp1xnn k1n k1p vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp2pp k2p k1p vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp2pn k2p k1p vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp2np k2n k1n vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp2nn k2n k1n vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ input inverter, matched on both sides
Ncmp2dpp k2p k2p vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp2dpn k2p k2p vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp2dnp k2n k2n vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp2dnn k2n k2n vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ diode load, sets the common mode at the trip
Ncmp2xpp k2p k2n vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp2xpn k2p k2n vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp2xnp k2n k2p vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmp2xnn k2n k2p vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ cross-coupled load, weaker than the diode so the pair never latches
Ncmpdp kd k2n vdd vdd pmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ dummy, gives k2n the load of the first spine stage
Ncmpdn kd k2n vss vss nmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ dummy, gives k2n the load of the first spine stage

* drive the spine
Nl3p s3 k2p vdd vdd pmos_lvt l=21n nfin=22 asej={22*1e-15} adej={22*1e-15} psej={22*0.13u} pdej={22*0.13u} $ 2 fins over the NMOS take about 1 ps off the slicer clock high time
Nl3n s3 k2p vss vss nmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ fan-out 4 into the pre-driver
Nprep s4 s3 vdd vdd pmos_lvt l=21n nfin=75 asej={75*1e-15} adej={75*1e-15} psej={75*0.13u} pdej={75*0.13u} $ fan-out 4 into the driver
Npren s4 s3 vss vss nmos_lvt l=21n nfin=75 asej={75*1e-15} adej={75*1e-15} psej={75*0.13u} pdej={75*0.13u} $ fan-out 4 into the driver
Ndrvp out s4 vdd vdd pmos_lvt l=21n nfin=300 asej={300*1e-15} adej={300*1e-15} psej={300*0.13u} pdej={300*0.13u} $ keeps the far-end edge of the spine under 40 ps at ss_hot with doubled wires
Ndrvn out s4 vss vss nmos_lvt l=21n nfin=300 asej={300*1e-15} adej={300*1e-15} psej={300*0.13u} pdej={300*0.13u} $ keeps the far-end edge of the spine under 40 ps at ss_hot with doubled wires

* add the wire loads
Cw_cb0 cb0 vss {0.15f*wire_scale*cap_scale}
Cw_cb1 cb1 vss {0.15f*wire_scale*cap_scale}
Cw_cb2 cb2 vss {0.15f*wire_scale*cap_scale}
Cw_cb3 cb3 vss {0.15f*wire_scale*cap_scale}
Cw_cb4 cb4 vss {0.15f*wire_scale*cap_scale}
Cw_cb5 cb5 vss {0.15f*wire_scale*cap_scale}
Cw_cb6 cb6 vss {0.15f*wire_scale*cap_scale}
Cw_gb2 gb2 vss {0.15f*wire_scale*cap_scale}
Cw_gs2 gs2 vss {0.15f*wire_scale*cap_scale}
Cw_g2 g2 vss {0.15f*wire_scale*cap_scale}
Cw_gb3 gb3 vss {0.15f*wire_scale*cap_scale}
Cw_gs3 gs3 vss {0.15f*wire_scale*cap_scale}
Cw_g3 g3 vss {0.15f*wire_scale*cap_scale}
Cw_it it vss {0.15f*wire_scale*cap_scale}
Cw_ic ic vss {0.15f*wire_scale*cap_scale}
Cw_qt qt vss {0.15f*wire_scale*cap_scale}
Cw_qc qc vss {0.15f*wire_scale*cap_scale}
Cw_x0 x0 vss {0.15f*wire_scale*cap_scale}
Cw_x1 x1 vss {0.15f*wire_scale*cap_scale}
Cw_y0 y0 vss {0.15f*wire_scale*cap_scale}
Cw_y1 y1 vss {0.15f*wire_scale*cap_scale}
Cw_ap ap vss {0.15f*wire_scale*cap_scale}
Cw_an an vss {0.15f*wire_scale*cap_scale}
Cw_bp bp vss {0.15f*wire_scale*cap_scale}
Cw_bn bn vss {0.15f*wire_scale*cap_scale}
Cw_apd apd vss {0.15f*wire_scale*cap_scale}
Cw_ax ax vss {0.15f*wire_scale*cap_scale}
Cw_bpd bpd vss {0.15f*wire_scale*cap_scale}
Cw_bx bx vss {0.15f*wire_scale*cap_scale}
Cw_and and vss {0.15f*wire_scale*cap_scale}
Cw_acx acx vss {0.15f*wire_scale*cap_scale}
Cw_bnd bnd vss {0.15f*wire_scale*cap_scale}
Cw_bcx bcx vss {0.15f*wire_scale*cap_scale}
Cw_wp0 wp0 vss {0.15f*wire_scale*cap_scale}
Cw_wp1 wp1 vss {0.15f*wire_scale*cap_scale}
Cw_wp2 wp2 vss {0.15f*wire_scale*cap_scale}
Cw_wp3 wp3 vss {0.15f*wire_scale*cap_scale}
Cw_wp4 wp4 vss {0.15f*wire_scale*cap_scale}
Cw_wpe2 wpe2 vss {0.15f*wire_scale*cap_scale}
Cw_wpe3 wpe3 vss {0.15f*wire_scale*cap_scale}
Cw_wpf wpf vss {0.15f*wire_scale*cap_scale}
Cw_wn0 wn0 vss {0.15f*wire_scale*cap_scale}
Cw_wn1 wn1 vss {0.15f*wire_scale*cap_scale}
Cw_wn2 wn2 vss {0.15f*wire_scale*cap_scale}
Cw_wn3 wn3 vss {0.15f*wire_scale*cap_scale}
Cw_wn4 wn4 vss {0.15f*wire_scale*cap_scale}
Cw_wne2 wne2 vss {0.15f*wire_scale*cap_scale}
Cw_wne3 wne3 vss {0.15f*wire_scale*cap_scale}
Cw_wnf wnf vss {0.15f*wire_scale*cap_scale}
Cw_mixp mixp vss {0.15f*wire_scale*cap_scale}
Cw_mixn mixn vss {0.15f*wire_scale*cap_scale}
Cw_cmpp cmpp vss {0.15f*wire_scale*cap_scale}
Cw_cmpn cmpn vss {0.15f*wire_scale*cap_scale}
Cw_rstb rstb vss {0.15f*wire_scale*cap_scale}
Cw_k1p k1p vss {0.15f*wire_scale*cap_scale}
Cw_k1n k1n vss {0.15f*wire_scale*cap_scale}
Cw_k2p k2p vss {0.15f*wire_scale*cap_scale}
Cw_k2n k2n vss {0.15f*wire_scale*cap_scale}
Cw_kd kd vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
Cw_s4 s4 vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends rx_phase_interpolator
