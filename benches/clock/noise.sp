* Per-stage noise of the transmit clock path at its crossing points
.include @HEADER@
.include @NETLIST@

* supplies
Vclk vdd 0 {vdd}
Vss vss 0 0

* logic clock buffer or its dummy on a chain output
.subckt logic_buffer in vdd vss
Nlogicdown out in vss vss nmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Nlogicup out in vdd vdd pmos_lvt nfin=2 l=21n asej={2*1e-15} adej={2*1e-15} psej={2*0.13u} pdej={2*0.13u}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends logic_buffer

* buffer and line, inputs held at the crossing by noiseless sources
* The converter's outputs drive nothing here, because its input capacitance does not depend on them.
Vbip bip 0 dc 0.45 ac 1
Vbin bin 0 dc 0.45
XbufI bip bin nip nin vdd vss cml_clock_buffer
Xlineip nip fip ip01 ip02 ip03 ip04 ip05 ip06 ip07 ip08 ip09 ip10 ip11 ip12 ip13 ip14 ip15 vss clock_line
Xlinein nin fin in01 in02 in03 in04 in05 in06 in07 in08 in09 in10 in11 in12 in13 in14 in15 vss clock_line
XtapI01 ip01 in01 vdd vss c2c_tap_load
XtapI02 ip02 in02 vdd vss c2c_tap_load
XtapI03 ip03 in03 vdd vss c2c_tap_load
XtapI04 ip04 in04 vdd vss c2c_tap_load
XtapI05 ip05 in05 vdd vss c2c_tap_load
XtapI06 ip06 in06 vdd vss c2c_tap_load
XtapI07 ip07 in07 vdd vss c2c_tap_load
XtapI08 ip08 in08 vdd vss c2c_tap_load
XtapI09 ip09 in09 vdd vss c2c_tap_load
XtapI10 ip10 in10 vdd vss c2c_tap_load
XtapI11 ip11 in11 vdd vss c2c_tap_load
XtapI12 ip12 in12 vdd vss c2c_tap_load
XtapI13 ip13 in13 vdd vss c2c_tap_load
XtapI14 ip14 in14 vdd vss c2c_tap_load
XtapI15 ip15 in15 vdd vss c2c_tap_load
XconvI fip fin cip cin vdd vss c2c

* Each converter stage is held where its nodes cross in the nominal transient, and the nodes after
* it are held at their own crossing levels. At the far-end common mode with equal inputs the first
* inverters rest far above their trip point, where their gain and noise are low.

* inputs of the held copies, away from the line so that its load stays as in the lane
Vfar far 0 dc @FAR_CM@

* converter amplifier, equal inputs at the common mode that puts xp and xn at their crossing level
Vcp cp 0 dc @AMP_CM@ ac 1
Vcn cn 0 dc @AMP_CM@
XconvS cp cn sp sn vdd vss c2c
Vsyp xconvs.yp 0 dc @INV_LEVEL@
Vsyn xconvs.yn 0 dc @INV_LEVEL@

* converter first inverters, xp and xn at the level that puts yp and yn at their crossing level
Vinvp xconvv.xp 0 dc @INV_HOLD@ ac 1
Vinvn xconvv.xn 0 dc @INV_HOLD@
XconvV far far vp vn vdd vss c2c
Vvp vp 0 dc @OUT_LEVEL@
Vvn vn 0 dc @OUT_LEVEL@

* converter output stage, yp and yn at the level that puts outp and outn at their crossing level
Voutp xconvo.yp 0 dc @OUTPUT_HOLD@ ac 1
Voutn xconvo.yn 0 dc @OUTPUT_HOLD@
XconvO far far op on vdd vss c2c
XchainO0 op ok0 vdd vss clock_chain
XchainO180 on ok180 vdd vss clock_chain
Vomid0 xchaino0.mid 0 dc {vdd/2}
Vomid180 xchaino180.mid 0 dc {vdd/2}

* chain with its first stage at the trip point
* The mux4 pins are the charge per volt that pin.sp measures on a ck0 rise, because the mux4 latches have no operating point with a clock held at mid-rail.
Vain ain 0 dc @MID_BIAS@ ac 1
XchainA ain aout vdd vss clock_chain
Cpins_a aout vss @PIN_CAP@
XlogicA aout vdd vss logic_buffer

* chain with its second stage at the trip point
Vbin2 bin2 0 dc @OUT_BIAS@ ac 1
XchainB bin2 bout vdd vss clock_chain
Cpins_b bout vss @PIN_CAP@
XlogicB bout vdd vss logic_buffer

.control
op
echo "bias_far_cm = $&v(fip)"
echo "held_amp = $&v(xconvs.xp) $&v(xconvs.xn)"
echo "held_inv = $&v(xconvv.yp) $&v(xconvv.yn)"
echo "held_out = $&v(op) $&v(on)"
echo "bias_mid = $&v(xchaina.mid)"
echo "bias_pin = $&v(bout)"

* integrate output noise from 1 MHz to 100 GHz, one analysis per stage
echo "noise_stage buffer_line"
noise v(fip,fin) Vbip dec 20 1e6 1e11 1
print all
echo "noise_stage converter_amp"
noise v(xconvs.xp,xconvs.xn) Vcp dec 20 1e6 1e11 1
print all
echo "noise_stage converter_inverter"
noise v(xconvv.yp,xconvv.yn) Vinvp dec 20 1e6 1e11 1
print all
echo "noise_stage converter_output"
noise v(op,on) Voutp dec 20 1e6 1e11 1
print all
echo "noise_stage chain_first"
noise v(xchaina.mid) Vain dec 20 1e6 1e11 1
print all
echo "noise_stage chain_second"
noise v(bout) Vbin2 dec 20 1e6 1e11 1
print all
echo "noise_done"
.endc
.end
