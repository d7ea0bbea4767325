* Forwarded clock receiver bias

.include @HEADER@
.include @NETLIST@

* far pad held at the forwarded clock's average level
Vdd vdd 0 {vdd}
Vin in 0 {vdd/4}
Xamp in amp vdd 0 clock_receiver
Xquad amp i q vdd 0 rccr_quadrature
.nodeset v(xquad.q1)=0 v(xquad.i1)=0

.control
op
echo "rx_trip_v = $&v(amp)"
echo "rx_vm_v = $&v(xquad.vm)"
quit
.endc
.end
