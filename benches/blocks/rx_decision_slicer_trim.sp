* strongarm_slicer trim step and range
.include header.spice
.include cells.spice
.param vth={0.4167*vdd} span=100m

* supplies and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
rclk clks clk 100

* input ramps fast across the outer span and at 0.5 mV a cycle within 15 mV of the threshold
vin ins 0 pwl(0 {vth-span} {30*250p} {vth-15m} {90*250p} {vth+15m} {120*250p} {vth+span})
rin ins in 25
vref refs 0 {vth}

* five slicers at codes 0, 31, 32, 33 and 40, each with its own DAC output so kickback stays apart
vhi hi 0 {vdd}
vlo lo 0 0
rref0 refs ref0 400k
cref0 ref0 0 1p
X0 in ref0 clk lo lo lo hi hi hi hi lo lo lo hi hi hi lo q0 qb0 vdd 0 strongarm_slicer
rref31 refs ref31 400k
cref31 ref31 0 1p
X31 in ref31 clk hi hi hi lo lo lo lo hi lo lo lo hi hi lo q31 qb31 vdd 0 strongarm_slicer
rref32 refs ref32 400k
cref32 ref32 0 1p
X32 in ref32 clk lo lo lo hi hi hi hi hi hi lo lo lo hi lo q32 qb32 vdd 0 strongarm_slicer
rref33 refs ref33 400k
cref33 ref33 0 1p
X33 in ref33 clk lo lo lo lo hi hi hi hi hi lo lo lo hi lo q33 qb33 vdd 0 strongarm_slicer
rref40 refs ref40 400k
cref40 ref40 0 1p
X40 in ref40 clk lo lo hi hi hi hi lo hi hi lo lo lo hi lo q40 qb40 vdd 0 strongarm_slicer

* stand-in for the retimer inputs on every output
Cl0 q0 0 1.5f
Cl31 q31 0 1.5f
Cl32 q32 0 1.5f
Cl33 q33 0 1.5f
Cl40 q40 0 1.5f

* start from set node voltages because the operating point fails to converge at ss_cold
.ic v(ref0)={vth} v(x0.gtrim)={vth} v(x0.gref)={vth} v(ref31)={vth} v(x31.gtrim)={vth} v(x31.gref)={vth} v(ref32)={vth} v(x32.gtrim)={vth} v(x32.gref)={vth} v(ref33)={vth} v(x33.gtrim)={vth} v(x33.gref)={vth} v(ref40)={vth} v(x40.gtrim)={vth} v(x40.gref)={vth}

.control
tran 4p 30.5n uic
let half = v(vdd)[0]/2
let vth = v(refs)[0]
echo "slicer_trim: threshold $&vth V"
foreach code 0 31 32 33 40
  meas tran tq$code when v(q$code)=$&half rise=1 td=400p
  let edge = floor((tq$code - 110p)/250p)*250p + 110p
  let before = edge - 250p
  meas tran vnow$code find v(ins) at=$&edge
  meas tran vbefore$code find v(ins) at=$&before
  let off$code = ((vnow$code + vbefore$code)/2 - vth)*1000
end
let step = (off33 - off31)/2
let down = off0 - off32
let up = off40 - off32
echo "offset_mv code 0 $&off0 code 31 $&off31 code 32 $&off32 code 33 $&off33 code 40 $&off40"
echo "trim_step_mv = $&step"
echo "trim_range_down_mv = $&down"
echo "trim_up_at_code40_mv = $&up"
.endc
.end
