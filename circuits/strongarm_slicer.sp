* strongarm_slicer
.subckt strongarm_slicer in ref clk trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 unit1 unit2 unit3 unitb1
+ unitb2 unitb3 cal q qb vdd vss

* clock inversion
Nckn ckb clk vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ pulls the 72-fin tail gate and the reset gates low within about 8 ps to start the decision
Nckp ckb clk vdd vdd pmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ reset only needs to finish within the 125 ps low phase

* calibration select, cal high ties the input gate to ref
Ncaln calb cal vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static
Ncalp calb cal vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static
Nsin in calb gin vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ about 3 kohm with Nsip against some 2.5 fF of gate, a few ps
Nsip in cal gin vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ same as Nsin
Nscn ref cal gin vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ carries no current in calibration, and its leakage loads the DAC output when off
Nscp ref calb gin vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ same as Nscn
Nsrn ref vdd gref vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches the Nsin path so both gates see the same kickback network
Nsrp ref vss gref vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ same as Nsrn
Nstn ref vdd gtrim vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ weak on purpose, so the trim gates kick gtrim and not the DAC output
Nstp ref vss gtrim vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ same as Nstn
Ctrim gtrim vss {100f*cap_scale}

* switch gate decoupling, 1 fF a switch fin, so the tail edge moves no gate by more than a few mV
* The register drives these pins through long static wires, so the slicer holds its own charge.
Ctt1 trim1 vss {1f*cap_scale}
Ctt2 trim2 vss {2f*cap_scale}
Ctt3 trim3 vss {4f*cap_scale}
Ctb0 trimb0 vss {1f*cap_scale}
Ctb1 trimb1 vss {1f*cap_scale}
Ctb2 trimb2 vss {2f*cap_scale}
Ctb3 trimb3 vss {4f*cap_scale}
Ctu1 unit1 vss {8f*cap_scale}
Ctu2 unit2 vss {8f*cap_scale}
Ctu3 unit3 vss {8f*cap_scale}
Ctv1 unitb1 vss {8f*cap_scale}
Ctv2 unitb2 vss {8f*cap_scale}
Ctv3 unitb3 vss {8f*cap_scale}

* tail and input pair
Ntail tail ckb vdd vdd pmos_lvt nfin=72 l=21n asej={72*1e-15} adej={72*1e-15} psej={72*0.13u} pdej={72*0.13u} $ keeps the tail within about 60 mV of vdd with the pair and the 33 trim fins on
Nin dsin gin tail tail pmos_lvt nfin=40 l=21n asej={40*1e-15} adej={40*1e-15} psej={40*0.13u} pdej={40*0.13u} $ pair offset 25 mV x sqrt(2/40) = 5.6 mV sigma, and 40 fins against 32 fins of trim give about 60 mV of range at the top threshold
Nref dsref gref tail tail pmos_lvt nfin=40 l=21n asej={40*1e-15} adej={40*1e-15} psej={40*0.13u} pdej={40*0.13u} $ same as Nin

* regenerative latch
Nlpin oin oref dsin dsin pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 12.5 mV sigma for the pair of them, about 4 mV at the input after the pair gain
Nlpref oref oin dsref dsref pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Nlpin
Nlnin oin oref vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ 14 mV sigma for the pair of them, about 5 mV at the input, and the regeneration gm
Nlnref oref oin vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ same as Nlnin

* reset
Nrdin dsin ckb vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ clears the drain node within the 125 ps low phase, 2 fins left a residue of the last decision that made code 32 trip 4.75 mV below code 31 at ss_hot
Nrdref dsref ckb vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ same as Nrdin
Nroin oin ckb vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ clears a few fF within the 125 ps low phase
Nroref oref ckb vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as Nroin

* trim current, a set bit enables the in-side branch and raises the trip point
* Bits 4 and 5 arrive as three thermometer units of 8 fins, so every carry into them moves one
* equal unit and the largest binary carry is 7 fins against 8 rather than 15 against 16.
Nei0 si0 trimb0 tail tail pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ switch at the tail end charges its node within a few ps
Nci0 dsin gtrim si0 si0 pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ one fin on the in side alone moves the difference by one fin, half of bit 1
Nei1 si1 trimb1 tail tail pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ binary weight 1 fin
Nci1 dsin gtrim si1 si1 pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ gate on gtrim like the pair on ref, so the units track the pair current over thresholds
Ner1 sr1 trim1 tail tail pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ binary weight 1 fin
Ncr1 dsref gtrim sr1 sr1 pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ binary weight 1 fin
Nei2 si2 trimb2 tail tail pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ binary weight 2 fins
Nci2 dsin gtrim si2 si2 pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ binary weight 2 fins
Ner2 sr2 trim2 tail tail pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ binary weight 2 fins
Ncr2 dsref gtrim sr2 sr2 pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ binary weight 2 fins
Nei3 si3 trimb3 tail tail pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ binary weight 4 fins
Nci3 dsin gtrim si3 si3 pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ binary weight 4 fins
Ner3 sr3 trim3 tail tail pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ binary weight 4 fins
Ncr3 dsref gtrim sr3 sr3 pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ binary weight 4 fins
Neu1 su1 unitb1 tail tail pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ unit 1 of bits 4 and 5, 8 fins like a binary bit 4, in-side half on while unit1 is high
Ncu1 dsin gtrim su1 su1 pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neu1
Neq1 sq1 unit1 tail tail pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ ref-side half of unit 1, on while unit1 is low
Ncq1 dsref gtrim sq1 sq1 pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neq1
Neu2 su2 unitb2 tail tail pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neu1
Ncu2 dsin gtrim su2 su2 pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neu1
Neq2 sq2 unit2 tail tail pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neq1
Ncq2 dsref gtrim sq2 sq2 pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neq1
Neu3 su3 unitb3 tail tail pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neu1
Ncu3 dsin gtrim su3 su3 pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neu1
Neq3 sq3 unit3 tail tail pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neq1
Ncq3 dsref gtrim sq3 sq3 pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same as Neq1
Nerf srf vss tail tail pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always on, a fixed fin on the ref side balances code 32 against the in-side bit 0
Ncrf dsref gtrim srf srf pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ same as Nci0

* output buffers
Nbin sin oin vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ equal small load on both latch outputs
Nbip sin oin vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as Nbin
Nbrn sref oref vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as Nbin
Nbrp sref oref vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ same as Nbin

* set-reset latch, q = nand(sref, qb) and qb = nand(sin, q)
Nqp1 q sref vdd vdd pmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ drives two retimer flip-flop inputs, about 1.5 fF
Nqp2 q qb vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ holds the state
Nqn1 q sref nq vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ stacked pull-down, matches Nqp1
Nqn2 nq qb vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ same as Nqn1
Nqbp1 qb sin vdd vdd pmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ same as Nqp1
Nqbp2 qb q vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ same as Nqp2
Nqbn1 qb sin nqb vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ same as Nqn1
Nqbn2 nqb q vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ same as Nqn1

* wire loads
Cw_ckb ckb vss {0.15f*wire_scale*cap_scale}
Cw_calb calb vss {0.15f*wire_scale*cap_scale}
Cw_gin gin vss {0.15f*wire_scale*cap_scale}
Cw_gref gref vss {0.15f*wire_scale*cap_scale}
Cw_gtrim gtrim vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_dsin dsin vss {0.15f*wire_scale*cap_scale}
Cw_dsref dsref vss {0.15f*wire_scale*cap_scale}
Cw_oin oin vss {0.15f*wire_scale*cap_scale}
Cw_oref oref vss {0.15f*wire_scale*cap_scale}
Cw_sin sin vss {0.15f*wire_scale*cap_scale}
Cw_sref sref vss {0.15f*wire_scale*cap_scale}
Cw_nq nq vss {0.15f*wire_scale*cap_scale}
Cw_nqb nqb vss {0.15f*wire_scale*cap_scale}
Cw_q q vss {0.15f*wire_scale*cap_scale}
Cw_qb qb vss {0.15f*wire_scale*cap_scale}
Cw_si0 si0 vss {0.15f*wire_scale*cap_scale}
Cw_si1 si1 vss {0.15f*wire_scale*cap_scale}
Cw_sr1 sr1 vss {0.15f*wire_scale*cap_scale}
Cw_si2 si2 vss {0.15f*wire_scale*cap_scale}
Cw_sr2 sr2 vss {0.15f*wire_scale*cap_scale}
Cw_si3 si3 vss {0.15f*wire_scale*cap_scale}
Cw_sr3 sr3 vss {0.15f*wire_scale*cap_scale}
Cw_srf srf vss {0.15f*wire_scale*cap_scale}
Cw_su1 su1 vss {0.15f*wire_scale*cap_scale}
Cw_sq1 sq1 vss {0.15f*wire_scale*cap_scale}
Cw_su2 su2 vss {0.15f*wire_scale*cap_scale}
Cw_sq2 sq2 vss {0.15f*wire_scale*cap_scale}
Cw_su3 su3 vss {0.15f*wire_scale*cap_scale}
Cw_sq3 sq3 vss {0.15f*wire_scale*cap_scale}
* branch node loads
* Bring every trim branch node to 0.15 fF a fin. With the same wire load on every node, a disabled
* branch loaded its drain node out of proportion to its weight, and code 32 tripped no higher than code 31.
Cx_si2 si2 vss {0.15f*wire_scale*cap_scale}
Cx_sr2 sr2 vss {0.15f*wire_scale*cap_scale}
Cx_si3 si3 vss {0.45f*wire_scale*cap_scale}
Cx_sr3 sr3 vss {0.45f*wire_scale*cap_scale}
Cx_su1 su1 vss {1.05f*wire_scale*cap_scale}
Cx_sq1 sq1 vss {1.05f*wire_scale*cap_scale}
Cx_su2 su2 vss {1.05f*wire_scale*cap_scale}
Cx_sq2 sq2 vss {1.05f*wire_scale*cap_scale}
Cx_su3 su3 vss {1.05f*wire_scale*cap_scale}
Cx_sq3 sq3 vss {1.05f*wire_scale*cap_scale}
.ends strongarm_slicer
