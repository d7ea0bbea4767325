* Gorva kit tables: 2-fin inverter delay against fanout
.include header.spice

* inverter of n fins per device, junction areas switched by jn
.subckt inv a y vdd n=2 jn=1
Nn y a 0 0 nmos_lvt l=21n nfin={n} asej={n*1e-15*jn} adej={n*1e-15*jn} psej={n*0.13u*jn} pdej={n*0.13u*jn}
Np y a vdd vdd pmos_lvt l=21n nfin={n} asej={n*1e-15*jn} adej={n*1e-15*jn} psej={n*0.13u*jn} pdej={n*0.13u*jn}
.ends

* h 2-fin inverters in parallel, each with a fanout of four at its output
* One device of 2h fins stands for h parallel ones, because every BSIM-CMG
* quantity scales with nfin and an m= on an X line is ignored here.
.subckt load a vdd h=1 jn=1
X1 a y vdd inv n={2*h} jn={jn}
X2 y o vdd inv n={8*h} jn={jn}
.ends

* two fanout-of-four stages to shape the input edge
.subckt front in out vdd jn=1
X1 in a1 vdd inv n=2 jn={jn}
Xl1 a1 vdd load h=3 jn={jn}
X2 a1 out vdd inv n=2 jn={jn}
Xl2 out vdd load h=3 jn={jn}
.ends

vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 20p 20p 130p 400p)

* without junction areas, as the kit quotes its FO4
Xf_b0 in i_b0 vdd front jn=0
Xd_b0 i_b0 o_b0 vdd inv n=2 jn=0
Xf_b1 in i_b1 vdd front jn=0
Xd_b1 i_b1 o_b1 vdd inv n=2 jn=0
Xl_b1 o_b1 vdd load h=1 jn=0
Xf_b2 in i_b2 vdd front jn=0
Xd_b2 i_b2 o_b2 vdd inv n=2 jn=0
Xl_b2 o_b2 vdd load h=2 jn=0
Xf_b3 in i_b3 vdd front jn=0
Xd_b3 i_b3 o_b3 vdd inv n=2 jn=0
Xl_b3 o_b3 vdd load h=3 jn=0
Xf_b4 in i_b4 vdd front jn=0
Xd_b4 i_b4 o_b4 vdd inv n=2 jn=0
Xl_b4 o_b4 vdd load h=4 jn=0
Xf_b6 in i_b6 vdd front jn=0
Xd_b6 i_b6 o_b6 vdd inv n=2 jn=0
Xl_b6 o_b6 vdd load h=6 jn=0
Xf_b8 in i_b8 vdd front jn=0
Xd_b8 i_b8 o_b8 vdd inv n=2 jn=0
Xl_b8 o_b8 vdd load h=8 jn=0

* with the junction areas that every block netlist carries
Xf_j0 in i_j0 vdd front jn=1
Xd_j0 i_j0 o_j0 vdd inv n=2 jn=1
Xf_j1 in i_j1 vdd front jn=1
Xd_j1 i_j1 o_j1 vdd inv n=2 jn=1
Xl_j1 o_j1 vdd load h=1 jn=1
Xf_j2 in i_j2 vdd front jn=1
Xd_j2 i_j2 o_j2 vdd inv n=2 jn=1
Xl_j2 o_j2 vdd load h=2 jn=1
Xf_j3 in i_j3 vdd front jn=1
Xd_j3 i_j3 o_j3 vdd inv n=2 jn=1
Xl_j3 o_j3 vdd load h=3 jn=1
Xf_j4 in i_j4 vdd front jn=1
Xd_j4 i_j4 o_j4 vdd inv n=2 jn=1
Xl_j4 o_j4 vdd load h=4 jn=1
Xf_j6 in i_j6 vdd front jn=1
Xd_j6 i_j6 o_j6 vdd inv n=2 jn=1
Xl_j6 o_j6 vdd load h=6 jn=1
Xf_j8 in i_j8 vdd front jn=1
Xd_j8 i_j8 o_j8 vdd inv n=2 jn=1
Xl_j8 o_j8 vdd load h=8 jn=1

.control
op
let vhalf = v(vdd)/2
set vmid = "$&vhalf"
tran 0.5p 260p

* time both edges of every inverter
meas tran tf_b0 trig v(i_b0) val=$vmid rise=1 targ v(o_b0) val=$vmid fall=1
meas tran tr_b0 trig v(i_b0) val=$vmid fall=1 targ v(o_b0) val=$vmid rise=1
meas tran tf_b1 trig v(i_b1) val=$vmid rise=1 targ v(o_b1) val=$vmid fall=1
meas tran tr_b1 trig v(i_b1) val=$vmid fall=1 targ v(o_b1) val=$vmid rise=1
meas tran tf_b2 trig v(i_b2) val=$vmid rise=1 targ v(o_b2) val=$vmid fall=1
meas tran tr_b2 trig v(i_b2) val=$vmid fall=1 targ v(o_b2) val=$vmid rise=1
meas tran tf_b3 trig v(i_b3) val=$vmid rise=1 targ v(o_b3) val=$vmid fall=1
meas tran tr_b3 trig v(i_b3) val=$vmid fall=1 targ v(o_b3) val=$vmid rise=1
meas tran tf_b4 trig v(i_b4) val=$vmid rise=1 targ v(o_b4) val=$vmid fall=1
meas tran tr_b4 trig v(i_b4) val=$vmid fall=1 targ v(o_b4) val=$vmid rise=1
meas tran tf_b6 trig v(i_b6) val=$vmid rise=1 targ v(o_b6) val=$vmid fall=1
meas tran tr_b6 trig v(i_b6) val=$vmid fall=1 targ v(o_b6) val=$vmid rise=1
meas tran tf_b8 trig v(i_b8) val=$vmid rise=1 targ v(o_b8) val=$vmid fall=1
meas tran tr_b8 trig v(i_b8) val=$vmid fall=1 targ v(o_b8) val=$vmid rise=1
meas tran tf_j0 trig v(i_j0) val=$vmid rise=1 targ v(o_j0) val=$vmid fall=1
meas tran tr_j0 trig v(i_j0) val=$vmid fall=1 targ v(o_j0) val=$vmid rise=1
meas tran tf_j1 trig v(i_j1) val=$vmid rise=1 targ v(o_j1) val=$vmid fall=1
meas tran tr_j1 trig v(i_j1) val=$vmid fall=1 targ v(o_j1) val=$vmid rise=1
meas tran tf_j2 trig v(i_j2) val=$vmid rise=1 targ v(o_j2) val=$vmid fall=1
meas tran tr_j2 trig v(i_j2) val=$vmid fall=1 targ v(o_j2) val=$vmid rise=1
meas tran tf_j3 trig v(i_j3) val=$vmid rise=1 targ v(o_j3) val=$vmid fall=1
meas tran tr_j3 trig v(i_j3) val=$vmid fall=1 targ v(o_j3) val=$vmid rise=1
meas tran tf_j4 trig v(i_j4) val=$vmid rise=1 targ v(o_j4) val=$vmid fall=1
meas tran tr_j4 trig v(i_j4) val=$vmid fall=1 targ v(o_j4) val=$vmid rise=1
meas tran tf_j6 trig v(i_j6) val=$vmid rise=1 targ v(o_j6) val=$vmid fall=1
meas tran tr_j6 trig v(i_j6) val=$vmid fall=1 targ v(o_j6) val=$vmid rise=1
meas tran tf_j8 trig v(i_j8) val=$vmid rise=1 targ v(o_j8) val=$vmid fall=1
meas tran tr_j8 trig v(i_j8) val=$vmid fall=1 targ v(o_j8) val=$vmid rise=1

* write delays in ps
echo -n > inverter.dat
let tphl = tf_b0*1e12
let tplh = tr_b0*1e12
let tpd = (tphl + tplh)/2
echo "bare,0,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_b1*1e12
let tplh = tr_b1*1e12
let tpd = (tphl + tplh)/2
echo "bare,1,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_b2*1e12
let tplh = tr_b2*1e12
let tpd = (tphl + tplh)/2
echo "bare,2,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_b3*1e12
let tplh = tr_b3*1e12
let tpd = (tphl + tplh)/2
echo "bare,3,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_b4*1e12
let tplh = tr_b4*1e12
let tpd = (tphl + tplh)/2
echo "bare,4,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_b6*1e12
let tplh = tr_b6*1e12
let tpd = (tphl + tplh)/2
echo "bare,6,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_b8*1e12
let tplh = tr_b8*1e12
let tpd = (tphl + tplh)/2
echo "bare,8,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j0*1e12
let tplh = tr_j0*1e12
let tpd = (tphl + tplh)/2
echo "junction,0,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j1*1e12
let tplh = tr_j1*1e12
let tpd = (tphl + tplh)/2
echo "junction,1,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j2*1e12
let tplh = tr_j2*1e12
let tpd = (tphl + tplh)/2
echo "junction,2,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j3*1e12
let tplh = tr_j3*1e12
let tpd = (tphl + tplh)/2
echo "junction,3,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j4*1e12
let tplh = tr_j4*1e12
let tpd = (tphl + tplh)/2
echo "junction,4,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j6*1e12
let tplh = tr_j6*1e12
let tpd = (tphl + tplh)/2
echo "junction,6,$&tphl,$&tplh,$&tpd" >> inverter.dat
let tphl = tf_j8*1e12
let tplh = tr_j8*1e12
let tpd = (tphl + tplh)/2
echo "junction,8,$&tphl,$&tplh,$&tpd" >> inverter.dat

* compute gamma from the unloaded and the fanout-of-four delay
echo -n > gamma.dat
let t0 = (tf_b0 + tr_b0)*0.5e12
let t4 = (tf_b4 + tr_b4)*0.5e12
let gamma = 4*t0/(t4 - t0)
echo "bare,$&t0,$&t4,$&gamma" >> gamma.dat
let t0 = (tf_j0 + tr_j0)*0.5e12
let t4 = (tf_j4 + tr_j4)*0.5e12
let gamma = 4*t0/(t4 - t0)
echo "junction,$&t0,$&t4,$&gamma" >> gamma.dat
.endc
.end
