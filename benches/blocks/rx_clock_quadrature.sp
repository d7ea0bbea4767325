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

* phase trim input stage on i and its copy on q
Ndip di i vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u}
Ndin di i 0 0 nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u}
Ndqp dq q vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u}
Ndqn dq q 0 0 nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u}
Cdi di 0 2f
Cdq dq 0 2f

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
meas tran ti when v(i)=$&vhalf rise=1 td=$&tpad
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
