* strongarm_slicer decision time at 2 mV
.include header.spice
.include cells.spice
.param vth={0.4167*vdd} vover=2m

* supplies and clock from a buffer-like source
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
rclk clks clk 200

* input alternates above and below the threshold each cycle
vin ins 0 pulse({vth-vover} {vth+vover} 50p 10p 10p 240p 500p)
rin ins in 25
vref refs 0 {vth}
rref refs ref 400k
cref ref 0 1p

* slicer at trim code 32
vtrim5 t5 0 {vdd}
vlow tlow 0 0
Xslicer in ref clk tlow tlow tlow t5 t5 t5 t5 t5 t5 tlow tlow tlow t5 tlow q qb vdd 0 strongarm_slicer

* stand-in for the two retimer flip-flop inputs
Nl0n l0 q 0 0 nmos_lvt nfin=2 l=21n
Nl0p l0 q vdd vdd pmos_lvt nfin=2 l=21n
Nl1n l1 q 0 0 nmos_lvt nfin=2 l=21n
Nl1p l1 q vdd vdd pmos_lvt nfin=2 l=21n
Nl2n l2 qb 0 0 nmos_lvt nfin=2 l=21n
Nl2p l2 qb vdd vdd pmos_lvt nfin=2 l=21n
Nl3n l3 qb 0 0 nmos_lvt nfin=2 l=21n
Nl3p l3 qb vdd vdd pmos_lvt nfin=2 l=21n

* start from set node voltages because the operating point fails to converge at ss_cold
.ic v(ref)={vth} v(xslicer.gtrim)={vth} v(xslicer.gref)={vth} v(q)=0 v(qb)={vdd}

.control
tran 0.5p 1.6n uic
let half = v(vdd)[0]/2
let worst = 0
foreach cycle 2 3 4 5
  let edge = 110p + $cycle*250p
  if $cycle % 2 = 0
    meas tran qcross when v(q)=$&half rise=1 td=$&edge
  else
    meas tran qcross when v(q)=$&half fall=1 td=$&edge
  end
  let delay = (qcross - edge)*1e12
  echo "slicer_time: cycle $cycle decision in $&delay ps"
  if delay > worst
    let worst = delay
  end
end
echo "decision_time_ps = $&worst"
wrdata slicer_time.txt v(clk) v(q) v(qb) v(xslicer.oin) v(xslicer.oref)
.endc
.end
