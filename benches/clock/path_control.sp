
.csparam vsupply={vdd+dvdd}

.control
* Measure in the second source period. Its crossings come within 0.02 ps of the third period's at tt
* and at ss_cold with doubled wires.
tran 1p 1.1n
let half = vsupply/2

* stage nodes on the ck0 path
let in_diff = v(bip) - v(bin)
let far_diff = v(fip) - v(fin)
let amp_diff = v(xconvi.xp) - v(xconvi.xn)
let inv_diff = v(xconvi.yp) - v(xconvi.yn)
let out_diff = v(cip) - v(cin)
let mid_node = v(xchain0.mid)
let pin_node = v(ck0)

* buffer swing and edge at the far end
meas tran far_high max v(fip) from=0.5n to=1.0n
meas tran far_low min v(fip) from=0.5n to=1.0n
let far_swing = far_high - far_low
let far10 = far_low + 0.1*far_swing
let far90 = far_low + 0.9*far_swing
meas tran far_rise trig v(fip) val=$&far10 td=0.5n rise=1 targ v(fip) val=$&far90 td=0.5n rise=1
meas tran far_fall trig v(fip) val=$&far90 td=0.5n fall=1 targ v(fip) val=$&far10 td=0.5n fall=1
echo "far_swing = $&far_swing"

* crossings after a rising input, each taken after the one that caused it
meas tran cross_in_r when in_diff=0 td=0.5n rise=1
meas tran cross_far_r when far_diff=0 td=$&cross_in_r rise=1
meas tran cross_amp_r when amp_diff=0 td=$&cross_far_r rise=1
meas tran cross_inv_r when inv_diff=0 td=$&cross_amp_r fall=1
meas tran cross_out_r when out_diff=0 td=$&cross_inv_r rise=1
meas tran cross_mid_r when mid_node=$&half td=$&cross_out_r fall=1
meas tran cross_pin_r when pin_node=$&half td=$&cross_mid_r rise=1

* crossings after a falling input
meas tran cross_in_f when in_diff=0 td=0.5n fall=1
meas tran cross_far_f when far_diff=0 td=$&cross_in_f fall=1
meas tran cross_amp_f when amp_diff=0 td=$&cross_far_f fall=1
meas tran cross_inv_f when inv_diff=0 td=$&cross_amp_f rise=1
meas tran cross_out_f when out_diff=0 td=$&cross_inv_f fall=1
meas tran cross_mid_f when mid_node=$&half td=$&cross_out_f rise=1
meas tran cross_pin_f when pin_node=$&half td=$&cross_mid_f fall=1

* slews at the same crossings
let far_slope = deriv(far_diff)
let amp_slope = deriv(amp_diff)
let inv_slope = deriv(inv_diff)
let out_slope = deriv(out_diff)
let mid_slope = deriv(mid_node)
let pin_slope = deriv(pin_node)
meas tran slew_far_r find far_slope at=$&cross_far_r
meas tran slew_far_f find far_slope at=$&cross_far_f
meas tran slew_amp_r find amp_slope at=$&cross_amp_r
meas tran slew_amp_f find amp_slope at=$&cross_amp_f
meas tran slew_inv_r find inv_slope at=$&cross_inv_r
meas tran slew_inv_f find inv_slope at=$&cross_inv_f
meas tran slew_out_r find out_slope at=$&cross_out_r
meas tran slew_out_f find out_slope at=$&cross_out_f
meas tran slew_mid_r find mid_slope at=$&cross_mid_r
meas tran slew_mid_f find mid_slope at=$&cross_mid_f
meas tran slew_pin_r find pin_slope at=$&cross_pin_r
meas tran slew_pin_f find pin_slope at=$&cross_pin_f

* converter node levels at the same crossings
meas tran level_amp_r find v(xconvi.xp) at=$&cross_amp_r
meas tran level_amp_f find v(xconvi.xp) at=$&cross_amp_f
meas tran level_inv_r find v(xconvi.yp) at=$&cross_inv_r
meas tran level_inv_f find v(xconvi.yp) at=$&cross_inv_f
meas tran level_out_r find v(cip) at=$&cross_out_r
meas tran level_out_f find v(cip) at=$&cross_out_f

* phase edges at the mux clock pins
meas tran ck0_rise when v(ck0)=$&half td=0.5n rise=1
meas tran ck0_fall when v(ck0)=$&half td=0.5n fall=1
meas tran ck90_rise when v(ck90)=$&half td=0.5n rise=1
meas tran ck90_fall when v(ck90)=$&half td=0.5n fall=1
meas tran ck180_rise when v(ck180)=$&half td=0.5n rise=1
meas tran ck180_fall when v(ck180)=$&half td=0.5n fall=1
meas tran ck270_rise when v(ck270)=$&half td=0.5n rise=1
meas tran ck270_fall when v(ck270)=$&half td=0.5n fall=1

* pin edge
meas tran pin_high max v(ck0) from=0.5n to=1.0n
meas tran pin_low min v(ck0) from=0.5n to=1.0n
let pin10 = pin_low + 0.1*(pin_high - pin_low)
let pin90 = pin_low + 0.9*(pin_high - pin_low)
meas tran pin_rise trig v(ck0) val=$&pin10 td=0.5n rise=1 targ v(ck0) val=$&pin90 td=0.5n rise=1
meas tran pin_fall trig v(ck0) val=$&pin90 td=0.5n fall=1 targ v(ck0) val=$&pin10 td=0.5n fall=1

* supply current
meas tran supply_current avg i(Vclk) from=0.5n to=1.0n
.endc
.end
