* SST driver slice

* ngspice does not pass an instance multiplier m to the OSDI devices, so slices that share all
* inputs are merged through count, which scales every device, resistor and wire load.
.subckt driver_slice post msb msb_post lsb lsb_post pad vdd vss weight=1 count=1

* post select
Npostb_p postb post vdd vdd pmos_lvt nfin={count} l=21n asej={count*1e-15} adej={count*1e-15} psej={count*0.13u} pdej={count*0.13u} $ static select, smallest device
Npostb_n postb post vss vss nmos_lvt nfin={count} l=21n asej={count*1e-15} adej={count*1e-15} psej={count*0.13u} pdej={count*0.13u} $ static select, smallest device

* MSB main path
Nmsb_tg_n msb postb msb_in vss nmos_lvt nfin={count} l=21n asej={count*1e-15} adej={count*1e-15} psej={count*0.13u} pdej={count*0.13u} $ about 3 kOhm into 0.6 fF, a few ps, and light on the mux output
Nmsb_tg_p msb post msb_in vdd pmos_lvt nfin={count} l=21n asej={count*1e-15} adej={count*1e-15} psej={count*0.13u} pdej={count*0.13u} $ pairs the NMOS so the pass gate is full swing

* MSB post path, inverting
Nmsb_ts_p1 msb_tsp msb_post vdd vdd pmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path
Nmsb_ts_p2 msb_in postb msb_tsp vdd pmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path
Nmsb_ts_n2 msb_in post msb_tsn vss nmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path
Nmsb_ts_n1 msb_tsn msb_post vss vss nmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path

* MSB predriver
Nmsb_pd_p msb_gate msb_in vdd vdd pmos_lvt nfin={4*weight*count} l=21n asej={4*weight*count*1e-15} adej={4*weight*count*1e-15} psej={4*weight*count*0.13u} pdej={4*weight*count*0.13u} $ fan-out 3.5 into the 28-fin leg gate
Nmsb_pd_n msb_gate msb_in vss vss nmos_lvt nfin={4*weight*count} l=21n asej={4*weight*count*1e-15} adej={4*weight*count*1e-15} psej={4*weight*count*0.13u} pdej={4*weight*count*0.13u} $ fan-out 3.5 into the 28-fin leg gate

* MSB leg, 2/3 unit
Nmsb_leg_p msb_out msb_gate vdd vdd pmos_lvt nfin={16*weight*count} l=21n asej={16*weight*count*1e-15} adej={16*weight*count*1e-15} psej={16*weight*count*0.13u} pdej={16*weight*count*0.13u} $ about 490 Ohm, 14 % of the 3.6 kOhm leg, equal to the pull-down
Nmsb_leg_n msb_out msb_gate vss vss nmos_lvt nfin={12*weight*count} l=21n asej={12*weight*count*1e-15} adej={12*weight*count*1e-15} psej={12*weight*count*0.13u} pdej={12*weight*count*0.13u} $ about 490 Ohm, 14 % of the 3.6 kOhm leg
Rmsb msb_out pad {3150/(weight*count)*res_scale} $ 3.6 kOhm leg less about 490 Ohm of device, set by simulation for 347.6 mV at level 3

* LSB main path
Nlsb_tg_n lsb postb lsb_in vss nmos_lvt nfin={count} l=21n asej={count*1e-15} adej={count*1e-15} psej={count*0.13u} pdej={count*0.13u} $ smallest device, load is half the MSB path
Nlsb_tg_p lsb post lsb_in vdd pmos_lvt nfin={count} l=21n asej={count*1e-15} adej={count*1e-15} psej={count*0.13u} pdej={count*0.13u} $ pairs the NMOS so the pass gate is full swing

* LSB post path, inverting
Nlsb_ts_p1 lsb_tsp lsb_post vdd vdd pmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path
Nlsb_ts_p2 lsb_in postb lsb_tsp vdd pmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path
Nlsb_ts_n2 lsb_in post lsb_tsn vss nmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path
Nlsb_ts_n1 lsb_tsn lsb_post vss vss nmos_lvt nfin={3*count} l=21n asej={3*count*1e-15} adej={3*count*1e-15} psej={3*count*0.13u} pdej={3*count*0.13u} $ 3 fins per stacked pair hold the post path within 3 ps of the pass-gate path

* LSB predriver
Nlsb_pd_p lsb_gate lsb_in vdd vdd pmos_lvt nfin={2*weight*count} l=21n asej={2*weight*count*1e-15} adej={2*weight*count*1e-15} psej={2*weight*count*0.13u} pdej={2*weight*count*0.13u} $ fan-out 3.5 into the 14-fin leg gate, 1 fin in a half slice
Nlsb_pd_n lsb_gate lsb_in vss vss nmos_lvt nfin={2*weight*count} l=21n asej={2*weight*count*1e-15} adej={2*weight*count*1e-15} psej={2*weight*count*0.13u} pdej={2*weight*count*0.13u} $ fan-out 3.5 into the 14-fin leg gate, 1 fin in a half slice

* LSB leg, 1/3 unit
Nlsb_leg_p lsb_out lsb_gate vdd vdd pmos_lvt nfin={8*weight*count} l=21n asej={8*weight*count*1e-15} adej={8*weight*count*1e-15} psej={8*weight*count*0.13u} pdej={8*weight*count*0.13u} $ half the MSB leg, so the 2:1 ratio holds in the devices too
Nlsb_leg_n lsb_out lsb_gate vss vss nmos_lvt nfin={6*weight*count} l=21n asej={6*weight*count*1e-15} adej={6*weight*count*1e-15} psej={6*weight*count*0.13u} pdej={6*weight*count*0.13u} $ half the MSB leg, so the 2:1 ratio holds in the devices too
Rlsb lsb_out pad {6300/(weight*count)*res_scale} $ 7.2 kOhm leg less about 980 Ohm of device

* wire loads
Cw_postb postb vss {0.15f*count*wire_scale*cap_scale}
Cw_msb_in msb_in vss {0.15f*count*wire_scale*cap_scale}
Cw_msb_tsp msb_tsp vss {0.15f*count*wire_scale*cap_scale}
Cw_msb_tsn msb_tsn vss {0.15f*count*wire_scale*cap_scale}
Cw_msb_gate msb_gate vss {0.15f*count*wire_scale*cap_scale}
Cw_msb_out msb_out vss {0.15f*count*wire_scale*cap_scale}
Cw_lsb_in lsb_in vss {0.15f*count*wire_scale*cap_scale}
Cw_lsb_tsp lsb_tsp vss {0.15f*count*wire_scale*cap_scale}
Cw_lsb_tsn lsb_tsn vss {0.15f*count*wire_scale*cap_scale}
Cw_lsb_gate lsb_gate vss {0.15f*count*wire_scale*cap_scale}
Cw_lsb_out lsb_out vss {0.15f*count*wire_scale*cap_scale}
Cw_pad pad vss {0.15f*count*wire_scale*cap_scale}

.ends driver_slice
