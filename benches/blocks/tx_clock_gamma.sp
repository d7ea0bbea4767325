* Self-loading ratio gamma from fan-out 1 and 4 delays
* Run with: benches/ngrun CORNER benches/blocks/tx_clock_gamma.sp RUNDIR
.include header.spice

* 2-fin inverter with the junction areas of the netlist rules
.subckt inverter a y vdd vss
Nn y a vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Np y a vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
.ends inverter

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 10p 10p 490p 1000p)

* fan-out 1
X1a in a1 vdd 0 inverter
X1b a1 b1 vdd 0 inverter
X1c b1 c1 vdd 0 inverter
X1d c1 d1 vdd 0 inverter

* fan-out 4 on b4
X4a in a4 vdd 0 inverter
X4b a4 b4 vdd 0 inverter
X4c1 b4 c41 vdd 0 inverter
X4c2 b4 c42 vdd 0 inverter
X4c3 b4 c43 vdd 0 inverter
X4c4 b4 c44 vdd 0 inverter
X4d1 c41 d41 vdd 0 inverter
X4d2 c42 d42 vdd 0 inverter
X4d3 c43 d43 vdd 0 inverter
X4d4 c44 d44 vdd 0 inverter

.tran 0.2p 1100p
.meas tran t1r trig v(a1) val={vdd/2} fall=1 targ v(b1) val={vdd/2} rise=1
.meas tran t1f trig v(a1) val={vdd/2} rise=1 targ v(b1) val={vdd/2} fall=1
.meas tran t4r trig v(a4) val={vdd/2} fall=1 targ v(b4) val={vdd/2} rise=1
.meas tran t4f trig v(a4) val={vdd/2} rise=1 targ v(b4) val={vdd/2} fall=1
.meas tran t1 param='(t1r+t1f)/2'
.meas tran t4 param='(t4r+t4f)/2'

* delay is tau (gamma + f), so two fan-outs give both
.meas tran tau param='(t4-t1)/3'
.meas tran gamma param='t1/tau-1'
.end
