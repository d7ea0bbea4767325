* Model tables, per-stage noise of the receive clock path at its crossing points
.include @HEADER@
.include @NETLIST@
.include @CUTS@

* supply
Vdd vdd 0 {vdd}
.csparam vsupply={vdd}

* Receive spine, two 0.5 mm halves driven at the middle, with the data lane's slicer clock buffer at the far end of
* half b. The buffer is cut after its trim stage, because its aligners have no operating point at the crossing.
.subckt rx_noise_spine spine vdd
Xspine_a spine far_a a01 a02 a03 a04 a05 a06 a07 a08 a09 a10 a11 a12 a13 a14 a15 0 clock_line length=0.5
Xspine_b spine far_b b01 b02 b03 b04 b05 b06 b07 b08 b09 b10 b11 b12 b13 b14 b15 0 clock_line length=0.5
Xload_a02 a02 vdd 0 slicer_clock_tap_load
Xload_a04 a04 vdd 0 slicer_clock_tap_load
Xload_a06 a06 vdd 0 slicer_clock_tap_load
Xload_a08 a08 vdd 0 slicer_clock_tap_load
Xload_a10 a10 vdd 0 slicer_clock_tap_load
Xload_a12 a12 vdd 0 slicer_clock_tap_load
Xload_a14 a14 vdd 0 slicer_clock_tap_load
Xload_b02 b02 vdd 0 slicer_clock_tap_load
Xload_b04 b04 vdd 0 slicer_clock_tap_load
Xload_b06 b06 vdd 0 slicer_clock_tap_load
Xload_b08 b08 vdd 0 slicer_clock_tap_load
Xload_b10 b10 vdd 0 slicer_clock_tap_load
Xload_b12 b12 vdd 0 slicer_clock_tap_load
Xload_b14 b14 vdd 0 slicer_clock_tap_load
Xload_afar far_a vdd 0 slicer_clock_tap_load
@BUFFER@
.ends rx_noise_spine

* Each group is run as a deck of its own, so that every operating point stays small. The script keeps the
* lines outside the groups and those of the group it runs.

* @group front
* receiver and first RC-CR stage on their own operating point, the pad at the source's mid level
Vsrc src 0 dc {vdd/2} ac 1
Rsrc src pin 50
Xpad pad pin 0 pad
Xterm pad 0 termination
Xrx pad rxo vdd 0 clock_receiver
Xquad rxo i q vdd 0 rccr_quadrature
* @end

* @group second
* second RC-CR stage, its input held by a noiseless source
Vstage stage 0 dc {vdd/2} ac 1
Vrxo rxo 0 dc {vdd/2}
Xquad rxo i q vdd 0 stage rx_noise_quadrature_second
* @end

* @group third
* third RC-CR stage into the interpolator's split stage, its input held by a noiseless source
Vstage stage 0 dc {vdd/2} ac 1
Vrxo rxo 0 dc 0
Xquad rxo i q vdd 0 stage rx_noise_quadrature_third
Xsplit i q vdd 0 rx_noise_phase_input
* @end

* @group mix
* Hold i of the interpolator. Where the mixing nodes are equal, the split and the comparator sit at their
* crossings together. The q side is held low, so its unselected arms stay at the rails.
Vstage i 0 dc {vdd/2} ac 1
Vq q 0 dc 0
Xphase i q out vdd rx_noise_interpolator
* @end

* @group predrive
* pre-driver into the spine driver's gates, its input held by a noiseless source
Vstage stage 0 dc {vdd/2} ac 1
Xpredrive stage out vdd 0 rx_noise_phase_predrive
* @end

* @group drive
* spine driver into the spine, its input held by a noiseless source
Vstage stage 0 dc {vdd/2} ac 1
Xdrive stage spine vdd 0 rx_noise_phase_drive
Xspine spine vdd rx_noise_spine
* @end

* @group buffer
* slicer clock buffer input, the spine held by a noiseless source
Vstage spine 0 dc {vdd/2} ac 1
Xspine spine vdd rx_noise_spine
* @end

* @group thermal
* One fin of each type in saturation at the crossing bias and fully on at zero drain voltage, and a resistor,
* each fed through an inductor. The input noise against a test current at the drain is the channel noise.
Vgate gate 0 dc {vdd/2}
Von on 0 dc {vdd}
Vmid mid 0 dc {vdd/2}
Lnsat mid nsat 1
Insat 0 nsat dc 0 ac 1
Nnsat nsat gate 0 0 nmos_lvt l=21n nfin=1
Lpsat mid psat 1
Ipsat 0 psat dc 0 ac 1
Npsat psat gate on on pmos_lvt l=21n nfin=1
Lnlin 0 nlin 1
Inlin 0 nlin dc 0 ac 1
Nnlin nlin on 0 0 nmos_lvt l=21n nfin=1
Lplin on plin 1
Iplin 0 plin dc 0 ac 1
Nplin plin 0 on on pmos_lvt l=21n nfin=1
Lres 0 res 1
Ires 0 res dc 0 ac 1
Rres res 0 10k
* @end

.options abstol=1e-11

.control
* Bias the held stage so that its output sits at its mean level in the nominal run, where the transient's
* crossing is read. Each sweep narrows the last, because the interpolator's arms have a gain of thousands.
* @group second third mix predrive drive buffer
let half = vsupply/2
set center = "$&half"
set span = 0.15
set step = 0.01
repeat 5
  let low = $center - $span
  let high = $center + $span
  dc Vstage $&low $&high $step
  let node = @OUTPUT@
  let stage_bias = -1
  meas dc stage_bias when node=@TARGET@ cross=1
  if stage_bias < 0
    echo "error: the held stage does not cross @TARGET@ within its sweep"
  end
  set center = "$&stage_bias"
  let narrower = $step*1.5
  set span = "$&narrower"
  let narrower = $step/10
  set step = "$&narrower"
end
alter Vstage dc = $center
op
let node = @OUTPUT@
echo "bias_input = $center"
echo "bias_output = $&node"
* @end

* @group thermal
* Divide each density at 1 GHz by the conductance that sets it: gm in saturation, gds at zero drain voltage
* and 1/R for the resistor. The plots of the five noise runs are noise1, noise3, noise5, noise7 and noise9.
op
let gm_n = @nnsat[gm]
let gm_p = @npsat[gm]
let gds_n = @nnlin[gds]
let gds_p = @nplin[gds]
noise v(nsat) Insat dec 1 1e9 1e10 1
noise v(psat) Ipsat dec 1 1e9 1e10 1
noise v(nlin) Inlin dec 1 1e9 1e10 1
noise v(plin) Iplin dec 1 1e9 1e10 1
noise v(res) Ires dec 1 1e9 1e10 1
let ratio = noise1.inoise_spectrum[0]^2/op1.gm_n
echo "thermal_n_saturated = $&ratio"
let ratio = noise3.inoise_spectrum[0]^2/op1.gm_p
echo "thermal_p_saturated = $&ratio"
let ratio = noise5.inoise_spectrum[0]^2/op1.gds_n
echo "thermal_n_linear = $&ratio"
let ratio = noise7.inoise_spectrum[0]^2/op1.gds_p
echo "thermal_p_linear = $&ratio"
let ratio = noise9.inoise_spectrum[0]^2*10k
echo "thermal_resistor = $&ratio"
* @end

* integrate each stage's output noise from 1 MHz to 100 GHz
* @group front
op
echo "bias_output = $&v(rxo) $&v(xquad.i1)"
echo "noise_stage receiver"
noise v(rxo) Vsrc dec @PER_DECADE@ 1e6 1e11 1
print all
echo "noise_stage quadrature_first"
noise v(xquad.i1) Vsrc dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
* @group second
echo "noise_stage quadrature_second"
noise v(xquad.i2) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
* @group mix
echo "noise_stage phase_split"
noise v(xphase.xphase.it) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
echo "noise_stage phase_compare"
noise v(xphase.xphase.k2p,xphase.xphase.k2n) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
* @group third
echo "noise_stage quadrature_third"
noise v(i) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
* @group predrive
echo "noise_stage phase_predrive"
noise v(xpredrive.s4) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
* @group drive
echo "noise_stage phase_drive"
noise v(spine) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
* @group buffer
echo "noise_stage buffer_input"
noise v(xspine.xsclk.n1) Vstage dec @PER_DECADE@ 1e6 1e11 1
print all
* @end
echo "noise_done"
.endc
.end
