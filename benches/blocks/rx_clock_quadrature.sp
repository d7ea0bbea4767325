clock receiver and RC-CR quadrature testbench
.include header.spice
.include cells.spice

* supply
Vdd vdd 0 {vdd}

* forwarded clock at the far-end pin, 0.25 V peak to peak at the pad
Vs src 0 SIN({vdd/2} {0.25*vdd/0.7} 4G)
Rs src pin 50
Xpad pad pin 0 pad
Xterm pad 0 termination

* blocks
Xrx pad rxo vdd 0 clock_receiver
Xquad rxo i q vdd 0 rccr_quadrature

* interpolator input stage on i and its copy on q, with about the load of the select gates behind it
Nign it vdd i 0 nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nigp it 0 i vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nicp ic i vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nicn ic i 0 0 nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nqgn qt vdd q 0 nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nqgp qt 0 q vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nqcp qc q vdd vdd pmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Nqcn qc q 0 0 nmos_lvt l=21n nfin=4 asej={4*1e-15} adej={4*1e-15} psej={4*0.13u} pdej={4*0.13u}
Cit it 0 1f
Cic ic 0 1f
Cqt qt 0 1f
Cqc qc 0 1f

* Hold the first limiters during the operating point, which otherwise sits at every trip point.
.ic v(xquad.q1)=0 v(xquad.i1)=0

.control
echo "rx_quadrature: transient"
tran 1p 2n
let failures = 0
let tpad = -1
let ti = -1
let tq = -1
let tif = -1
let tqf = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let vhalf = vsupply/2
meas tran padmax max v(pad) from=1n to=2n
meas tran padmin min v(pad) from=1n to=2n
meas tran padmean avg v(pad) from=1n to=2n
meas tran rxmax max v(rxo) from=1n to=2n
meas tran rxmin min v(rxo) from=1n to=2n
meas tran tpad when v(pad)=$&padmean rise=1 td=1.2n
* Look for i from 100 ps before the pad edge, because i leads the pad by about 3 ps at ff_cold.
let tearly = tpad - 100p
meas tran ti when v(i)=$&vhalf rise=1 td=$&tearly
meas tran tq when v(q)=$&vhalf rise=1 td=$&ti
meas tran tif when v(i)=$&vhalf fall=1 td=$&ti
meas tran tqf when v(q)=$&vhalf fall=1 td=$&tq
if (tpad < 0) | (ti < 0) | (tq < 0) | (tif < 0) | (tqf < 0)
  echo "rx_quadrature: an edge was not found"
  quit 1
end
let pad_swing_mv = (padmax - padmin)*1e3
let receiver_swing_mv = (rxmax - rxmin)*1e3
let receiver_gain = (rxmax - rxmin)/(padmax - padmin)
let pad_to_i_ps = (ti - tpad)*1e12
let q_after_i_rise_ps = (tq - ti)*1e12
let q_after_i_fall_ps = (tqf - tif)*1e12
let i_duty_error_ps = (tif - ti - 125e-12)*1e12
echo "pad_swing_mv = $&pad_swing_mv"
echo "receiver_swing_mv = $&receiver_swing_mv"
echo "receiver_gain = $&receiver_gain"
echo "pad_to_i_ps = $&pad_to_i_ps"
echo "q_after_i_rise_ps = $&q_after_i_rise_ps"
echo "q_after_i_fall_ps = $&q_after_i_fall_ps"
echo "i_duty_error_ps = $&i_duty_error_ps"
.endc
.end
