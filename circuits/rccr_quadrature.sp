* RC-CR quadrature splitter
.subckt rccr_quadrature in i q vdd vss

* Bias the CR branch from a replica of the gain stage trip. The CR resistor returns here, so vm must be a low
* impedance at 4 GHz (40 ohm from 1 pF) and not only at DC. On 200 fF, i and q came out 60.6 ps apart.
Nbp vm vm vdd vdd pmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same P to N ratio as the gain stages, 8 fins settle the 1 pF within about 0.6 ns
Nbn vm vm vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ same P to N ratio as the gain stages
Cbias vm vss {1p*cap_scale}

* Lagging RC branch. Its resistor is 1.25 % above the CR one, which moves q 0.25 ps later and offsets part of
* the -1 ps that the branch nodes showed at every corner.
Rrc in lag {4.05k*res_scale}
Crc lag vss {9.95f*cap_scale}

* leading CR branch
Ccr in lead {9.95f*cap_scale}
Rcr lead vm {4k*res_scale}

* Amplify each branch about six times before it is limited. The diode load keeps the stage near linear and
* its output on the limiter trip, so the limiters see steep edges and the ratio of the branch amplitudes
* (wRC, 0.77 to 1.27 over corners) moves q against i by less.
Nqap q1 lag vdd vdd pmos_lvt l=21n nfin=12 asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ gain stage input, about a tenth of the branch cap
Nqan q1 lag vss vss nmos_lvt l=21n nfin=12 asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ equal to the PMOS, trip at vm
Nqdp q1 q1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ diode load, gain 12 / 2
Nqdn q1 q1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ diode load, gain 12 / 2
Niap i1 lead vdd vdd pmos_lvt l=21n nfin=12 asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ matches the q chain
Nian i1 lead vss vss nmos_lvt l=21n nfin=12 asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ matches the q chain
Nidp i1 i1 vdd vdd pmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ matches the q chain
Nidn i1 i1 vss vss nmos_lvt l=21n nfin=2 asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ matches the q chain

* limit to q
Nq2p q2 q1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ limiter, trip at the gain stage output mean
Nq2n q2 q1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ limiter, trip at the gain stage output mean
Nq3p q q2 vdd vdd pmos_lvt l=21n nfin=9 asej={9*1e-15} adej={9*1e-15} psej={9*0.13u} pdej={9*0.13u} $ 9 of 8 fins bring the high time of q to 124.7 ps at tt
Nq3n q q2 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ drives the interpolator input stage

* limit to i
Ni2p i2 i1 vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches the q chain
Ni2n i2 i1 vss vss nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ matches the q chain
Ni3p i i2 vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ one fin more than on q, because i came out 1 to 2 ps shorter with equal chains
Ni3n i i2 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ matches the q chain

* wire loads
Cw_vm vm vss {0.15f*wire_scale*cap_scale}
Cw_lag lag vss {0.15f*wire_scale*cap_scale}
Cw_lead lead vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
Cw_q2 q2 vss {0.15f*wire_scale*cap_scale}
Cw_q q vss {0.15f*wire_scale*cap_scale}
Cw_i1 i1 vss {0.15f*wire_scale*cap_scale}
Cw_i2 i2 vss {0.15f*wire_scale*cap_scale}
Cw_i i vss {0.15f*wire_scale*cap_scale}
.ends rccr_quadrature
