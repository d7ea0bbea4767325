* Crossing points for the per-stage noise run
.include @HEADER@
.include @NETLIST@

* supplies
Vclk vdd 0 {vdd}
Vss vss 0 0
.csparam vsupply={vdd}

* buffer, lines and far-end converter at zero differential input
Vbip bip 0 0.45
Vbin bin 0 0.45
XbufI bip bin nip nin vdd vss cml_clock_buffer
Xlineip nip fip ip01 ip02 ip03 ip04 ip05 ip06 ip07 ip08 ip09 ip10 ip11 ip12 ip13 ip14 ip15 vss clock_line
Xlinein nin fin in01 in02 in03 in04 in05 in06 in07 in08 in09 in10 in11 in12 in13 in14 in15 vss clock_line
XconvI fip fin cip cin vdd vss c2c

* chains without their capacitive loads, which carry no DC current
Vain ain 0 0.35
XchainA ain aout vdd vss clock_chain
Vbin2 bin2 0 0.35
XchainB bin2 bout vdd vss clock_chain

.control
let half = vsupply/2
op
echo "far_cm = $&v(fip)"

* find the chain input that puts its middle node at vdd/2
dc Vain 0.1 0.6 5m
meas dc mid_coarse when v(xchaina.mid)=$&half cross=1
let sweep_low = mid_coarse - 5m
let sweep_high = mid_coarse + 5m
dc Vain $&sweep_low $&sweep_high 20u
meas dc mid_bias when v(xchaina.mid)=$&half cross=1

* find the chain input that puts its output at vdd/2
dc Vbin2 0.1 0.6 5m
meas dc out_coarse when v(bout)=$&half cross=1
let sweep_low = out_coarse - 5m
let sweep_high = out_coarse + 5m
dc Vbin2 $&sweep_low $&sweep_high 20u
meas dc out_bias when v(bout)=$&half cross=1
.endc
.end
