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

* converter copies, one a stage, with the stage's inputs tied together and swept
Vamp amp_in 0 0.45
XconvA amp_in amp_in ap an vdd vss c2c
XconvV fip fin vp vn vdd vss c2c
Vinvp xconvv.xp 0 0.33
Vinvn xconvv.xn xconvv.xp 0
XconvO fip fin op on vdd vss c2c
Voutp xconvo.yp 0 0.33
Voutn xconvo.yn xconvo.yp 0

* chains without their capacitive loads, which carry no DC current
Vain ain 0 0.35
XchainA ain aout vdd vss clock_chain
Vbin2 bin2 0 0.35
XchainB bin2 bout vdd vss clock_chain

.control
let half = vsupply/2
op
echo "far_cm = $&v(fip)"

* find the input common mode that puts the amplifier's outputs at their crossing level
dc Vamp 0.2 0.7 5m
meas dc amp_coarse when v(xconva.xp)=@AMP_LEVEL@ cross=1
let sweep_low = amp_coarse - 5m
let sweep_high = amp_coarse + 5m
dc Vamp $&sweep_low $&sweep_high 20u
meas dc amp_cm when v(xconva.xp)=@AMP_LEVEL@ cross=1

* find the amplifier level that puts the first inverters' outputs at their crossing level
dc Vinvp 0.1 0.6 5m
meas dc inv_coarse when v(xconvv.yp)=@INV_LEVEL@ cross=1
let sweep_low = inv_coarse - 5m
let sweep_high = inv_coarse + 5m
dc Vinvp $&sweep_low $&sweep_high 20u
meas dc inv_hold when v(xconvv.yp)=@INV_LEVEL@ cross=1

* find the first inverters' level that puts the converter's outputs at their crossing level
* With both inputs equal the keepers sit at their balance point.
dc Voutp 0.1 0.6 5m
meas dc output_coarse when v(op)=@OUT_LEVEL@ cross=1
let sweep_low = output_coarse - 5m
let sweep_high = output_coarse + 5m
dc Voutp $&sweep_low $&sweep_high 20u
meas dc output_hold when v(op)=@OUT_LEVEL@ cross=1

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
