* Driver level trim
* Fractional legs that trim the level spacing within the 48 unit-equivalents. A unit is 2.4 kOhm.
* The weight bank holds units/4. The pull bank conducts 3*units/4 at code 8, half its legs pulling
* up and half down.
.subckt driver_trim msb lsb wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pad vdd vss units=2
.param step_w={units/84}
.param step_p={3*units/32}

* data, inverted once for every trim leg
Nmsb_inv_p nmsb msb vdd vdd pmos_lvt nfin=22 l=21n asej={22*1e-15} adej={22*1e-15} psej={22*0.13u} pdej={22*0.13u} $ fan-out about 6 into 265 fins of leg gates, light on the mux output
Nmsb_inv_n nmsb msb vss vss nmos_lvt nfin=22 l=21n asej={22*1e-15} adej={22*1e-15} psej={22*0.13u} pdej={22*0.13u} $ fan-out about 6 into 265 fins of leg gates, light on the mux output
Nlsb_inv_p nlsb lsb vdd vdd pmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ fan-out about 6.5 into 156 fins of leg gates
Nlsb_inv_n nlsb lsb vss vss nmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ fan-out about 6.5 into 156 fins of leg gates

* code complements
Nwbar0_p wbar0 wtrim0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar0_n wbar0 wtrim0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar1_p wbar1 wtrim1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar1_n wbar1 wtrim1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar2_p wbar2 wtrim2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar2_n wbar2 wtrim2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar3_p wbar3 wtrim3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Nwbar3_n wbar3 wtrim3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar0_p pbar0 ptrim0 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar0_n pbar0 ptrim0 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar1_p pbar1 ptrim1 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar1_n pbar1 ptrim1 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar2_p pbar2 ptrim2 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar2_n pbar2 ptrim2 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar3_p pbar3 ptrim3 vdd vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device
Npbar3_n pbar3 ptrim3 vss vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static, smallest device

* Weight bank. Leg k follows msb while wtrimk is high and lsb while it is low, so the MSB plane
* holds code*step_w of it. The fixed MSB leg of 6*step_w makes the bank exactly 2:1 at code 8.
Nw0_tgm_n wgate0 wtrim0 nmsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw0_tgm_p wgate0 wbar0 nmsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw0_tgl_n wgate0 wbar0 nlsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw0_tgl_p wgate0 wtrim0 nlsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw0_leg_p wout0 wgate0 vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ about 1.95 kOhm, 4:3 with the NMOS so both pull equally
Nw0_leg_n wout0 wgate0 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ about 1.95 kOhm, at most 8 % of the leg
Rw0 wout0 pad {(2400/(1*step_w)-1950)*res_scale} $ bit 0 of the weight bank less the device
Nw1_tgm_n wgate1 wtrim1 nmsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw1_tgm_p wgate1 wbar1 nmsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw1_tgl_n wgate1 wbar1 nlsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw1_tgl_p wgate1 wtrim1 nlsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw1_leg_p wout1 wgate1 vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ about 1.95 kOhm, 4:3 with the NMOS so both pull equally
Nw1_leg_n wout1 wgate1 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ about 1.95 kOhm, at most 8 % of the leg
Rw1 wout1 pad {(2400/(2*step_w)-1950)*res_scale} $ bit 1 of the weight bank less the device
Nw2_tgm_n wgate2 wtrim2 nmsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw2_tgm_p wgate2 wbar2 nmsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw2_tgl_n wgate2 wbar2 nlsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw2_tgl_p wgate2 wtrim2 nlsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw2_leg_p wout2 wgate2 vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ about 1.95 kOhm, 4:3 with the NMOS so both pull equally
Nw2_leg_n wout2 wgate2 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ about 1.95 kOhm, at most 8 % of the leg
Rw2 wout2 pad {(2400/(4*step_w)-1950)*res_scale} $ bit 2 of the weight bank less the device
Nw3_tgm_n wgate3 wtrim3 nmsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw3_tgm_p wgate3 wbar3 nmsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw3_tgl_n wgate3 wbar3 nlsb vss nmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static select, smallest device
Nw3_tgl_p wgate3 wtrim3 nlsb vdd pmos_lvt nfin=1 l=21n asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ pairs the NMOS so the pass gate is full swing
Nw3_leg_p wout3 wgate3 vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ about 980 Ohm, 4:3 with the NMOS so both pull equally
Nw3_leg_n wout3 wgate3 vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ about 980 Ohm, at most 8 % of the leg
Rw3 wout3 pad {(2400/(8*step_w)-980)*res_scale} $ bit 3 of the weight bank less the device
Nwfix_leg_p wfix nmsb vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ about 980 Ohm, 4:3 with the NMOS so both pull equally
Nwfix_leg_n wfix nmsb vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ about 980 Ohm, 6 % of the leg
Rwfix wfix pad {(2400/(6*step_w)-980)*res_scale} $ fixed MSB leg less the device

* Pull bank. Leg k pulls only up while ptrimk is high and only down while it is low, so the bank
* pulls up with code*step_p and down with (16-code)*step_p. Each bit splits 2:1 over the planes.
Np0m_en_p p0m_up pbar0 vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np0m_data_p p0m_out nmsb p0m_up vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np0m_data_n p0m_out nmsb p0m_dn vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ stack of two, about 10 % of the leg
Np0m_en_n p0m_dn pbar0 vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ stack of two, about 10 % of the leg
Rp0m p0m_out pad {(2400*3/(2*1*step_p)-1950)*res_scale} $ MSB share of pull bit 0 less the stack
Np0l_en_p p0l_up pbar0 vdd vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np0l_data_p p0l_out nlsb p0l_up vdd pmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np0l_data_n p0l_out nlsb p0l_dn vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ stack of two, about 10 % of the leg
Np0l_en_n p0l_dn pbar0 vss vss nmos_lvt nfin=3 l=21n asej={3*1e-15} adej={3*1e-15} psej={3*0.13u} pdej={3*0.13u} $ stack of two, about 10 % of the leg
Rp0l p0l_out pad {(2400*3/(1*1*step_p)-3900)*res_scale} $ LSB share of pull bit 0 less the stack
Np1m_en_p p1m_up pbar1 vdd vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np1m_data_p p1m_out nmsb p1m_up vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np1m_data_n p1m_out nmsb p1m_dn vss nmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ stack of two, about 10 % of the leg
Np1m_en_n p1m_dn pbar1 vss vss nmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ stack of two, about 10 % of the leg
Rp1m p1m_out pad {(2400*3/(2*2*step_p)-980)*res_scale} $ MSB share of pull bit 1 less the stack
Np1l_en_p p1l_up pbar1 vdd vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np1l_data_p p1l_out nlsb p1l_up vdd pmos_lvt nfin=8 l=21n asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np1l_data_n p1l_out nlsb p1l_dn vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ stack of two, about 10 % of the leg
Np1l_en_n p1l_dn pbar1 vss vss nmos_lvt nfin=6 l=21n asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ stack of two, about 10 % of the leg
Rp1l p1l_out pad {(2400*3/(1*2*step_p)-1950)*res_scale} $ LSB share of pull bit 1 less the stack
Np2m_en_p p2m_up pbar2 vdd vdd pmos_lvt nfin=32 l=21n asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np2m_data_p p2m_out nmsb p2m_up vdd pmos_lvt nfin=32 l=21n asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np2m_data_n p2m_out nmsb p2m_dn vss nmos_lvt nfin=24 l=21n asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ stack of two, about 10 % of the leg
Np2m_en_n p2m_dn pbar2 vss vss nmos_lvt nfin=24 l=21n asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ stack of two, about 10 % of the leg
Rp2m p2m_out pad {(2400*3/(2*4*step_p)-490)*res_scale} $ MSB share of pull bit 2 less the stack
Np2l_en_p p2l_up pbar2 vdd vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np2l_data_p p2l_out nlsb p2l_up vdd pmos_lvt nfin=16 l=21n asej={16*1e-15} adej={16*1e-15} psej={16*0.13u} pdej={16*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np2l_data_n p2l_out nlsb p2l_dn vss nmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ stack of two, about 10 % of the leg
Np2l_en_n p2l_dn pbar2 vss vss nmos_lvt nfin=12 l=21n asej={12*1e-15} adej={12*1e-15} psej={12*0.13u} pdej={12*0.13u} $ stack of two, about 10 % of the leg
Rp2l p2l_out pad {(2400*3/(1*4*step_p)-980)*res_scale} $ LSB share of pull bit 2 less the stack
Np3m_en_p p3m_up pbar3 vdd vdd pmos_lvt nfin=64 l=21n asej={64*1e-15} adej={64*1e-15} psej={64*0.13u} pdej={64*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np3m_data_p p3m_out nmsb p3m_up vdd pmos_lvt nfin=64 l=21n asej={64*1e-15} adej={64*1e-15} psej={64*0.13u} pdej={64*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np3m_data_n p3m_out nmsb p3m_dn vss nmos_lvt nfin=48 l=21n asej={48*1e-15} adej={48*1e-15} psej={48*0.13u} pdej={48*0.13u} $ stack of two, about 10 % of the leg
Np3m_en_n p3m_dn pbar3 vss vss nmos_lvt nfin=48 l=21n asej={48*1e-15} adej={48*1e-15} psej={48*0.13u} pdej={48*0.13u} $ stack of two, about 10 % of the leg
Rp3m p3m_out pad {(2400*3/(2*8*step_p)-245)*res_scale} $ MSB share of pull bit 3 less the stack
Np3l_en_p p3l_up pbar3 vdd vdd pmos_lvt nfin=32 l=21n asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np3l_data_p p3l_out nlsb p3l_up vdd pmos_lvt nfin=32 l=21n asej={32*1e-15} adej={32*1e-15} psej={32*0.13u} pdej={32*0.13u} $ stack of two, 4:3 with the NMOS so both pull equally
Np3l_data_n p3l_out nlsb p3l_dn vss nmos_lvt nfin=24 l=21n asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ stack of two, about 10 % of the leg
Np3l_en_n p3l_dn pbar3 vss vss nmos_lvt nfin=24 l=21n asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ stack of two, about 10 % of the leg
Rp3l p3l_out pad {(2400*3/(1*8*step_p)-490)*res_scale} $ LSB share of pull bit 3 less the stack
Npfixm_n pfixm nmsb vss vss nmos_lvt nfin=4 l=21n asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u} $ pull-down only, about 8 % of the leg
Rpfixm pfixm pad {(2400*3/(2*step_p)-1460)*res_scale} $ MSB share of the fixed pull-down, so code 8 pulls equally both ways
Npfixl_n pfixl nlsb vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u} $ pull-down only, about 8 % of the leg
Rpfixl pfixl pad {(2400*3/step_p-2930)*res_scale} $ LSB share of the fixed pull-down

* wire loads
Cw_nmsb nmsb vss {0.15f*wire_scale*cap_scale}
Cw_nlsb nlsb vss {0.15f*wire_scale*cap_scale}
Cw_wbar0 wbar0 vss {0.15f*wire_scale*cap_scale}
Cw_wbar1 wbar1 vss {0.15f*wire_scale*cap_scale}
Cw_wbar2 wbar2 vss {0.15f*wire_scale*cap_scale}
Cw_wbar3 wbar3 vss {0.15f*wire_scale*cap_scale}
Cw_pbar0 pbar0 vss {0.15f*wire_scale*cap_scale}
Cw_pbar1 pbar1 vss {0.15f*wire_scale*cap_scale}
Cw_pbar2 pbar2 vss {0.15f*wire_scale*cap_scale}
Cw_pbar3 pbar3 vss {0.15f*wire_scale*cap_scale}
Cw_wgate0 wgate0 vss {0.15f*wire_scale*cap_scale}
Cw_wgate1 wgate1 vss {0.15f*wire_scale*cap_scale}
Cw_wgate2 wgate2 vss {0.15f*wire_scale*cap_scale}
Cw_wgate3 wgate3 vss {0.15f*wire_scale*cap_scale}
Cw_wout0 wout0 vss {0.15f*wire_scale*cap_scale}
Cw_wout1 wout1 vss {0.15f*wire_scale*cap_scale}
Cw_wout2 wout2 vss {0.15f*wire_scale*cap_scale}
Cw_wout3 wout3 vss {0.15f*wire_scale*cap_scale}
Cw_wfix wfix vss {0.15f*wire_scale*cap_scale}
Cw_p0m_up p0m_up vss {0.15f*wire_scale*cap_scale}
Cw_p0m_out p0m_out vss {0.15f*wire_scale*cap_scale}
Cw_p0m_dn p0m_dn vss {0.15f*wire_scale*cap_scale}
Cw_p0l_up p0l_up vss {0.15f*wire_scale*cap_scale}
Cw_p0l_out p0l_out vss {0.15f*wire_scale*cap_scale}
Cw_p0l_dn p0l_dn vss {0.15f*wire_scale*cap_scale}
Cw_p1m_up p1m_up vss {0.15f*wire_scale*cap_scale}
Cw_p1m_out p1m_out vss {0.15f*wire_scale*cap_scale}
Cw_p1m_dn p1m_dn vss {0.15f*wire_scale*cap_scale}
Cw_p1l_up p1l_up vss {0.15f*wire_scale*cap_scale}
Cw_p1l_out p1l_out vss {0.15f*wire_scale*cap_scale}
Cw_p1l_dn p1l_dn vss {0.15f*wire_scale*cap_scale}
Cw_p2m_up p2m_up vss {0.15f*wire_scale*cap_scale}
Cw_p2m_out p2m_out vss {0.15f*wire_scale*cap_scale}
Cw_p2m_dn p2m_dn vss {0.15f*wire_scale*cap_scale}
Cw_p2l_up p2l_up vss {0.15f*wire_scale*cap_scale}
Cw_p2l_out p2l_out vss {0.15f*wire_scale*cap_scale}
Cw_p2l_dn p2l_dn vss {0.15f*wire_scale*cap_scale}
Cw_p3m_up p3m_up vss {0.15f*wire_scale*cap_scale}
Cw_p3m_out p3m_out vss {0.15f*wire_scale*cap_scale}
Cw_p3m_dn p3m_dn vss {0.15f*wire_scale*cap_scale}
Cw_p3l_up p3l_up vss {0.15f*wire_scale*cap_scale}
Cw_p3l_out p3l_out vss {0.15f*wire_scale*cap_scale}
Cw_p3l_dn p3l_dn vss {0.15f*wire_scale*cap_scale}
Cw_pfixm pfixm vss {0.15f*wire_scale*cap_scale}
Cw_pfixl pfixl vss {0.15f*wire_scale*cap_scale}
Cw_pad pad vss {0.15f*wire_scale*cap_scale}

.ends driver_trim
