* Receive phase interpolator
.subckt rx_phase_interpolator i q out code0 code1 code2 code3 code4 code5 vdd vss

* invert the code bits
Ncb0p codeb0 code0 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb0n codeb0 code0 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb1p codeb1 code1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb1n codeb1 code1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb2p codeb2 code2 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb2n codeb2 code2 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb3p codeb3 code3 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb3n codeb3 code3 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb4p codeb4 code4 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb4n codeb4 code4 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb5p codeb5 code5 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges
Ncb5n codeb5 code5 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ static, strong enough to hold the switch gates against the arm edges

* decode the quadrant
Nd0pa dp0 code5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd0pb sel0 code4 dp0 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd0na sel0 code5 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd0nb sel0 code4 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nsb0p selb0 sel0 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nsb0n selb0 sel0 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nd1pa dp1 code5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd1pb sel1 codeb4 dp1 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd1na sel1 code5 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd1nb sel1 codeb4 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nsb1p selb1 sel1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nsb1n selb1 sel1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nd2pa dp2 codeb5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd2pb sel2 code4 dp2 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd2na sel2 codeb5 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd2nb sel2 code4 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nsb2p selb2 sel2 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nsb2n selb2 sel2 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nd3pa dp3 codeb5 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd3pb sel3 codeb4 dp3 vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd3na sel3 codeb5 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nd3nb sel3 codeb4 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static NOR
Nsb3p selb3 sel3 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement
Nsb3n selb3 sel3 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ static select complement

* split i into true and complement, one gate delay each
Nign it vdd i vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, stands in for an inverter so both outputs are one gate late
Nigp it vss i vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, pairs with the NMOS
Nicp ic i vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nicn ic i vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nix1p ic it vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together
Nix1n ic it vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together
Nix2p it ic vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together
Nix2n it ic vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together

* split q into true and complement, one gate delay each
Nqgn qt vdd q vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, stands in for an inverter so both outputs are one gate late
Nqgp qt vss q vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ always on, pairs with the NMOS
Nqcp qc q vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nqcn qc q vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ complement, same fins as the pass gate
Nqx1p qc qt vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together
Nqx1n qc qt vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together
Nqx2p qt qc vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together
Nqx2n qt qc vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ weak aligner, pulls the two outputs to cross together

* select the phase of arm A
Na0pi a0p it vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Na0pe as selb0 a0p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na0ne as sel0 a0n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na0ni a0n it vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Na1pi a1p qt vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Na1pe as selb1 a1p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na1ne as sel1 a1n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na1ni a1n qt vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Na2pi a2p ic vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Na2pe as selb2 a2p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na2ne as sel2 a2n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na2ni a2n ic vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Na3pi a3p qc vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Na3pe as selb3 a3p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na3ne as sel3 a3n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Na3ni a3n qc vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Naxp ax as vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed
Naxn ax as vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed

* select the phase of arm B
Nb0pi b0p qt vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nb0pe bs selb0 b0p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb0ne bs sel0 b0n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb0ni b0n qt vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nb1pi b1p ic vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nb1pe bs selb1 b1p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb1ne bs sel1 b1n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb1ni b1n ic vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nb2pi b2p qc vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nb2pe bs selb2 b2p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb2ne bs sel2 b2n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb2ni b2n qc vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nb3pi b3p it vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nb3pe bs selb3 b3p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb3ne bs sel3 b3n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nb3ni b3n it vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nbxp bx bs vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed
Nbxn bx bs vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed

* select the phase of arm A complement
Nac0pi ac0p ic vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nac0pe acs selb0 ac0p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac0ne acs sel0 ac0n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac0ni ac0n ic vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nac1pi ac1p qc vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nac1pe acs selb1 ac1p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac1ne acs sel1 ac1n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac1ni ac1n qc vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nac2pi ac2p it vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nac2pe acs selb2 ac2p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac2ne acs sel2 ac2n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac2ni ac2n it vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nac3pi ac3p qt vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nac3pe acs selb3 ac3p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac3ne acs sel3 ac3n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nac3ni ac3n qt vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nacxp acx acs vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed
Nacxn acx acs vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed

* select the phase of arm B complement
Nbc0pi bc0p qc vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nbc0pe bcs selb0 bc0p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc0ne bcs sel0 bc0n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc0ni bc0n qc vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nbc1pi bc1p it vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nbc1pe bcs selb1 bc1p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc1ne bcs sel1 bc1n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc1ni bc1n it vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nbc2pi bc2p qt vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nbc2pe bcs selb2 bc2p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc2ne bcs sel2 bc2n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc2ni bc2n qt vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nbc3pi bc3p ic vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input, every phase drives one in each arm
Nbc3pe bcs selb3 bc3p vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc3ne bcs sel3 bc3n vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ enable, next to the output
Nbc3ni bc3n ic vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ tri-state input
Nbcxp bcx bcs vdd vdd pmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed
Nbcxn bcx bcs vss vss nmos_lvt l=21n nfin=32 asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ sharp edge into the weighting switches, load nearly fixed

* Weight the true arms. Bit b moves 2^b units of conductance from arm A to arm B, and the
* sixteenth unit stays on arm A. Each switch has a dummy on the other arm, so the arm loads never change.
Nwp0an wp0 codeb0 ax vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm A, fins scale with the resistor
Nwp0ap wp0 code0 ax vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm A
Nwp0bn wp0 code0 bx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm B
Nwp0bp wp0 codeb0 bx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm B
Rwp0 wp0 mixp {160k*res_scale}
Nzp0an zp0 code0 ax vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzp0ap zp0 codeb0 ax vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm
Nzp0bn zp0 codeb0 bx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm
Nzp0bp zp0 code0 bx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm
Nwp1an wp1 codeb1 ax vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm A, fins scale with the resistor
Nwp1ap wp1 code1 ax vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm A
Nwp1bn wp1 code1 bx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm B
Nwp1bp wp1 codeb1 bx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm B
Rwp1 wp1 mixp {80k*res_scale}
Nzp1an zp1 code1 ax vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzp1ap zp1 codeb1 ax vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm
Nzp1bn zp1 codeb1 bx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm
Nzp1bp zp1 code1 bx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm
Nwp2an wp2 codeb2 ax vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm A, fins scale with the resistor
Nwp2ap wp2 code2 ax vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm A
Nwp2bn wp2 code2 bx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm B
Nwp2bp wp2 codeb2 bx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm B
Rwp2 wp2 mixp {40k*res_scale}
Nzp2an zp2 code2 ax vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzp2ap zp2 codeb2 ax vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm
Nzp2bn zp2 codeb2 bx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm
Nzp2bp zp2 code2 bx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm
Nwp3an wp3 codeb3 ax vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm A, fins scale with the resistor
Nwp3ap wp3 code3 ax vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm A
Nwp3bn wp3 code3 bx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm B
Nwp3bp wp3 codeb3 bx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm B
Rwp3 wp3 mixp {20k*res_scale}
Nzp3an zp3 code3 ax vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzp3ap zp3 codeb3 ax vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm
Nzp3bn zp3 codeb3 bx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm
Nzp3bp zp3 code3 bx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm
Nwpfan wpf vdd ax vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always on, the sixteenth unit
Nwpfap wpf vss ax vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always on, the sixteenth unit
Nwpfbn wpf vss bx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always off, loads arm B like the switched units
Nwpfbp wpf vdd bx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always off, loads arm B like the switched units
Rwpf wpf mixp {160k*res_scale}

* weight the complement arms the same way
Nwn0an wn0 codeb0 acx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm A, fins scale with the resistor
Nwn0ap wn0 code0 acx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm A
Nwn0bn wn0 code0 bcx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm B
Nwn0bp wn0 codeb0 bcx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ 1 units from arm B
Rwn0 wn0 mixn {160k*res_scale}
Nzn0an zn0 code0 acx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzn0ap zn0 codeb0 acx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm
Nzn0bn zn0 codeb0 bcx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm
Nzn0bp zn0 code0 bcx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ dummy on the other arm
Nwn1an wn1 codeb1 acx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm A, fins scale with the resistor
Nwn1ap wn1 code1 acx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm A
Nwn1bn wn1 code1 bcx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm B
Nwn1bp wn1 codeb1 bcx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ 2 units from arm B
Rwn1 wn1 mixn {80k*res_scale}
Nzn1an zn1 code1 acx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzn1ap zn1 codeb1 acx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm
Nzn1bn zn1 codeb1 bcx vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm
Nzn1bp zn1 code1 bcx vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ dummy on the other arm
Nwn2an wn2 codeb2 acx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm A, fins scale with the resistor
Nwn2ap wn2 code2 acx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm A
Nwn2bn wn2 code2 bcx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm B
Nwn2bp wn2 codeb2 bcx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ 4 units from arm B
Rwn2 wn2 mixn {40k*res_scale}
Nzn2an zn2 code2 acx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzn2ap zn2 codeb2 acx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm
Nzn2bn zn2 codeb2 bcx vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm
Nzn2bp zn2 code2 bcx vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ dummy on the other arm
Nwn3an wn3 codeb3 acx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm A, fins scale with the resistor
Nwn3ap wn3 code3 acx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm A
Nwn3bn wn3 code3 bcx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm B
Nwn3bp wn3 codeb3 bcx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ 8 units from arm B
Rwn3 wn3 mixn {20k*res_scale}
Nzn3an zn3 code3 acx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm, keeps both arm loads fixed
Nzn3ap zn3 codeb3 acx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm
Nzn3bn zn3 codeb3 bcx vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm
Nzn3bp zn3 code3 bcx vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ dummy on the other arm
Nwnfan wnf vdd acx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always on, the sixteenth unit
Nwnfap wnf vss acx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always on, the sixteenth unit
Nwnfbn wnf vss bcx vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always off, loads arm B like the switched units
Nwnfbp wnf vdd bcx vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ always off, loads arm B like the switched units
Rwnf wnf mixn {160k*res_scale}

* slow the mixed edges so that the two weighted phases overlap as ramps
Cmixp mixp vss {25f*cap_scale}
Rslowp mixp slowp {2k*res_scale}
Cslowp slowp vss {6f*cap_scale}
Cmixn mixn vss {25f*cap_scale}
Rslown mixn slown {2k*res_scale}
Cslown slown vss {6f*cap_scale}

* couple both mixed waves onto a bias at the comparator trip
Nvmp vm vm vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ half of the first stage, same ratio, so vm sits at its trip
Nvmn vm vm vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ half of the first stage, same ratio
Cvm vm vss {50f*cap_scale}
Ccouplep slowp gp {20f*cap_scale}
Rbiasp gp vm {15k*res_scale}
Ccouplen slown gn {20f*cap_scale}
Rbiasn gn vm {15k*res_scale}

* Compare the two mixed waves. The pair is matched, so its outputs cross where the inputs cross, whatever
* the common mode, and the complement side carries a dummy of the next stage.
Nk1pp k1p gp vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ first gain stage, input load well below the mixing capacitor
Nk1pn k1p gp vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ first gain stage, input load well below the mixing capacitor
Nk1np k1n gn vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ matches the true side
Nk1nn k1n gn vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ matches the true side
Nk2pp k2p k1p vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ second gain stage
Nk2pn k2p k1p vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ second gain stage
Nk2np k2n k1n vdd vdd pmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ matches the true side
Nk2nn k2n k1n vss vss nmos_lvt l=21n nfin=16 asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ matches the true side
Nkx1p k2p k2n vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ cross-coupled keeper, half the stage, makes both outputs switch together
Nkx1n k2p k2n vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ cross-coupled keeper, half the stage, makes both outputs switch together
Nkx2p k2n k2p vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ cross-coupled keeper, half the stage
Nkx2n k2n k2p vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ cross-coupled keeper, half the stage
Nkdp kd k2n vdd vdd pmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ dummy, gives the complement side the load of the next stage
Nkdn kd k2n vss vss nmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ dummy, gives the complement side the load of the next stage

* drive the spine
Nl3p s3 k2p vdd vdd pmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ fan-out 4 into the pre-driver
Nl3n s3 k2p vss vss nmos_lvt l=21n nfin=20 asej={20*1e-15} adej={20*1e-15} psej={20*0.13u} pdej={20*0.13u} $ fan-out 4 into the pre-driver
Nprep s4 s3 vdd vdd pmos_lvt l=21n nfin=75 asej={75*1e-15} adej={75*1e-15} psej={75*0.13u} pdej={75*0.13u} $ fan-out 4 into the driver
Npren s4 s3 vss vss nmos_lvt l=21n nfin=75 asej={75*1e-15} adej={75*1e-15} psej={75*0.13u} pdej={75*0.13u} $ fan-out 4 into the driver
Ndrvp out s4 vdd vdd pmos_lvt l=21n nfin=300 asej={300*1e-15} adej={300*1e-15} psej={300*0.13u} pdej={300*0.13u} $ keeps the far-end edge of the spine under 40 ps at ss_hot with doubled wires
Ndrvn out s4 vss vss nmos_lvt l=21n nfin=300 asej={300*1e-15} adej={300*1e-15} psej={300*0.13u} pdej={300*0.13u} $ keeps the far-end edge of the spine under 40 ps at ss_hot with doubled wires

* add the wire loads
Cw_codeb0 codeb0 vss {0.15f*wire_scale*cap_scale}
Cw_codeb1 codeb1 vss {0.15f*wire_scale*cap_scale}
Cw_codeb2 codeb2 vss {0.15f*wire_scale*cap_scale}
Cw_codeb3 codeb3 vss {0.15f*wire_scale*cap_scale}
Cw_codeb4 codeb4 vss {0.15f*wire_scale*cap_scale}
Cw_codeb5 codeb5 vss {0.15f*wire_scale*cap_scale}
Cw_dp0 dp0 vss {0.15f*wire_scale*cap_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale*cap_scale}
Cw_selb0 selb0 vss {0.15f*wire_scale*cap_scale}
Cw_dp1 dp1 vss {0.15f*wire_scale*cap_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale*cap_scale}
Cw_selb1 selb1 vss {0.15f*wire_scale*cap_scale}
Cw_dp2 dp2 vss {0.15f*wire_scale*cap_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale*cap_scale}
Cw_selb2 selb2 vss {0.15f*wire_scale*cap_scale}
Cw_dp3 dp3 vss {0.15f*wire_scale*cap_scale}
Cw_sel3 sel3 vss {0.15f*wire_scale*cap_scale}
Cw_selb3 selb3 vss {0.15f*wire_scale*cap_scale}
Cw_ic ic vss {0.15f*wire_scale*cap_scale}
Cw_it it vss {0.15f*wire_scale*cap_scale}
Cw_qc qc vss {0.15f*wire_scale*cap_scale}
Cw_qt qt vss {0.15f*wire_scale*cap_scale}
Cw_a0p a0p vss {0.15f*wire_scale*cap_scale}
Cw_a0n a0n vss {0.15f*wire_scale*cap_scale}
Cw_as as vss {0.15f*wire_scale*cap_scale}
Cw_a1p a1p vss {0.15f*wire_scale*cap_scale}
Cw_a1n a1n vss {0.15f*wire_scale*cap_scale}
Cw_a2p a2p vss {0.15f*wire_scale*cap_scale}
Cw_a2n a2n vss {0.15f*wire_scale*cap_scale}
Cw_a3p a3p vss {0.15f*wire_scale*cap_scale}
Cw_a3n a3n vss {0.15f*wire_scale*cap_scale}
Cw_ax ax vss {0.15f*wire_scale*cap_scale}
Cw_b0p b0p vss {0.15f*wire_scale*cap_scale}
Cw_b0n b0n vss {0.15f*wire_scale*cap_scale}
Cw_bs bs vss {0.15f*wire_scale*cap_scale}
Cw_b1p b1p vss {0.15f*wire_scale*cap_scale}
Cw_b1n b1n vss {0.15f*wire_scale*cap_scale}
Cw_b2p b2p vss {0.15f*wire_scale*cap_scale}
Cw_b2n b2n vss {0.15f*wire_scale*cap_scale}
Cw_b3p b3p vss {0.15f*wire_scale*cap_scale}
Cw_b3n b3n vss {0.15f*wire_scale*cap_scale}
Cw_bx bx vss {0.15f*wire_scale*cap_scale}
Cw_ac0p ac0p vss {0.15f*wire_scale*cap_scale}
Cw_ac0n ac0n vss {0.15f*wire_scale*cap_scale}
Cw_acs acs vss {0.15f*wire_scale*cap_scale}
Cw_ac1p ac1p vss {0.15f*wire_scale*cap_scale}
Cw_ac1n ac1n vss {0.15f*wire_scale*cap_scale}
Cw_ac2p ac2p vss {0.15f*wire_scale*cap_scale}
Cw_ac2n ac2n vss {0.15f*wire_scale*cap_scale}
Cw_ac3p ac3p vss {0.15f*wire_scale*cap_scale}
Cw_ac3n ac3n vss {0.15f*wire_scale*cap_scale}
Cw_acx acx vss {0.15f*wire_scale*cap_scale}
Cw_bc0p bc0p vss {0.15f*wire_scale*cap_scale}
Cw_bc0n bc0n vss {0.15f*wire_scale*cap_scale}
Cw_bcs bcs vss {0.15f*wire_scale*cap_scale}
Cw_bc1p bc1p vss {0.15f*wire_scale*cap_scale}
Cw_bc1n bc1n vss {0.15f*wire_scale*cap_scale}
Cw_bc2p bc2p vss {0.15f*wire_scale*cap_scale}
Cw_bc2n bc2n vss {0.15f*wire_scale*cap_scale}
Cw_bc3p bc3p vss {0.15f*wire_scale*cap_scale}
Cw_bc3n bc3n vss {0.15f*wire_scale*cap_scale}
Cw_bcx bcx vss {0.15f*wire_scale*cap_scale}
Cw_wp0 wp0 vss {0.15f*wire_scale*cap_scale}
Cw_zp0 zp0 vss {0.15f*wire_scale*cap_scale}
Cw_wp1 wp1 vss {0.15f*wire_scale*cap_scale}
Cw_zp1 zp1 vss {0.15f*wire_scale*cap_scale}
Cw_wp2 wp2 vss {0.15f*wire_scale*cap_scale}
Cw_zp2 zp2 vss {0.15f*wire_scale*cap_scale}
Cw_wp3 wp3 vss {0.15f*wire_scale*cap_scale}
Cw_zp3 zp3 vss {0.15f*wire_scale*cap_scale}
Cw_wpf wpf vss {0.15f*wire_scale*cap_scale}
Cw_wn0 wn0 vss {0.15f*wire_scale*cap_scale}
Cw_zn0 zn0 vss {0.15f*wire_scale*cap_scale}
Cw_wn1 wn1 vss {0.15f*wire_scale*cap_scale}
Cw_zn1 zn1 vss {0.15f*wire_scale*cap_scale}
Cw_wn2 wn2 vss {0.15f*wire_scale*cap_scale}
Cw_zn2 zn2 vss {0.15f*wire_scale*cap_scale}
Cw_wn3 wn3 vss {0.15f*wire_scale*cap_scale}
Cw_zn3 zn3 vss {0.15f*wire_scale*cap_scale}
Cw_wnf wnf vss {0.15f*wire_scale*cap_scale}
Cw_mixp mixp vss {0.15f*wire_scale*cap_scale}
Cw_slowp slowp vss {0.15f*wire_scale*cap_scale}
Cw_mixn mixn vss {0.15f*wire_scale*cap_scale}
Cw_slown slown vss {0.15f*wire_scale*cap_scale}
Cw_vm vm vss {0.15f*wire_scale*cap_scale}
Cw_gp gp vss {0.15f*wire_scale*cap_scale}
Cw_gn gn vss {0.15f*wire_scale*cap_scale}
Cw_k1p k1p vss {0.15f*wire_scale*cap_scale}
Cw_k1n k1n vss {0.15f*wire_scale*cap_scale}
Cw_k2p k2p vss {0.15f*wire_scale*cap_scale}
Cw_k2n k2n vss {0.15f*wire_scale*cap_scale}
Cw_kd kd vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
Cw_s4 s4 vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends rx_phase_interpolator
