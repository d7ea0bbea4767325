* threshold_dac every code, DC
.include header.spice
.include cells.spice

* supply
vdd vdd 0 {vdd}

* code bits, one parameter each
.param b0_0=0 b0_1=0 b0_2=0 b0_3=0 b0_4=0 b0_5=0 b0_6=0 b0_7=0 b0_8=0 b1_0=0 b1_1=0 b1_2=0 b1_3=0 b1_4=0 b1_5=0 b1_6=0 b1_7=0 b1_8=0 b2_0=0 b2_1=0 b2_2=0 b2_3=0 b2_4=0 b2_5=0 b2_6=0 b2_7=0 b2_8=0
V0_0 c0_0 0 {b0_0*vdd}
V0_1 c0_1 0 {b0_1*vdd}
V0_2 c0_2 0 {b0_2*vdd}
V0_3 c0_3 0 {b0_3*vdd}
V0_4 c0_4 0 {b0_4*vdd}
V0_5 c0_5 0 {b0_5*vdd}
V0_6 c0_6 0 {b0_6*vdd}
V0_7 c0_7 0 {b0_7*vdd}
V0_8 c0_8 0 {b0_8*vdd}
V1_0 c1_0 0 {b1_0*vdd}
V1_1 c1_1 0 {b1_1*vdd}
V1_2 c1_2 0 {b1_2*vdd}
V1_3 c1_3 0 {b1_3*vdd}
V1_4 c1_4 0 {b1_4*vdd}
V1_5 c1_5 0 {b1_5*vdd}
V1_6 c1_6 0 {b1_6*vdd}
V1_7 c1_7 0 {b1_7*vdd}
V1_8 c1_8 0 {b1_8*vdd}
V2_0 c2_0 0 {b2_0*vdd}
V2_1 c2_1 0 {b2_1*vdd}
V2_2 c2_2 0 {b2_2*vdd}
V2_3 c2_3 0 {b2_3*vdd}
V2_4 c2_4 0 {b2_4*vdd}
V2_5 c2_5 0 {b2_5*vdd}
V2_6 c2_6 0 {b2_6*vdd}
V2_7 c2_7 0 {b2_7*vdd}
V2_8 c2_8 0 {b2_8*vdd}

* Every operating point starts from the switch levels of its code. From a cold start the kit's
* devices need dynamic gmin stepping at every point, and so does a .dc sweep over the code.
.nodeset v(xdac.xout0.xbit0.cb)={vdd*(1-b0_0)} v(xdac.xout0.arm0)={vdd*b0_0} v(xdac.xout0.xbit1.cb)={vdd*(1-b0_1)} v(xdac.xout0.arm1)={vdd*b0_1} v(xdac.xout0.xbit2.cb)={vdd*(1-b0_2)} v(xdac.xout0.arm2)={vdd*b0_2} v(xdac.xout0.xbit3.cb)={vdd*(1-b0_3)} v(xdac.xout0.arm3)={vdd*b0_3} v(xdac.xout0.xbit4.cb)={vdd*(1-b0_4)} v(xdac.xout0.arm4)={vdd*b0_4} v(xdac.xout0.xbit5.cb)={vdd*(1-b0_5)} v(xdac.xout0.arm5)={vdd*b0_5} v(xdac.xout0.xbit6.cb)={vdd*(1-b0_6)} v(xdac.xout0.arm6)={vdd*b0_6} v(xdac.xout0.xbit7.cb)={vdd*(1-b0_7)} v(xdac.xout0.arm7)={vdd*b0_7} v(xdac.xout0.xbit8.cb)={vdd*(1-b0_8)} v(xdac.xout0.arm8)={vdd*b0_8}
.nodeset v(xdac.xout1.xbit0.cb)={vdd*(1-b1_0)} v(xdac.xout1.arm0)={vdd*b1_0} v(xdac.xout1.xbit1.cb)={vdd*(1-b1_1)} v(xdac.xout1.arm1)={vdd*b1_1} v(xdac.xout1.xbit2.cb)={vdd*(1-b1_2)} v(xdac.xout1.arm2)={vdd*b1_2} v(xdac.xout1.xbit3.cb)={vdd*(1-b1_3)} v(xdac.xout1.arm3)={vdd*b1_3} v(xdac.xout1.xbit4.cb)={vdd*(1-b1_4)} v(xdac.xout1.arm4)={vdd*b1_4} v(xdac.xout1.xbit5.cb)={vdd*(1-b1_5)} v(xdac.xout1.arm5)={vdd*b1_5} v(xdac.xout1.xbit6.cb)={vdd*(1-b1_6)} v(xdac.xout1.arm6)={vdd*b1_6} v(xdac.xout1.xbit7.cb)={vdd*(1-b1_7)} v(xdac.xout1.arm7)={vdd*b1_7} v(xdac.xout1.xbit8.cb)={vdd*(1-b1_8)} v(xdac.xout1.arm8)={vdd*b1_8}
.nodeset v(xdac.xout2.xbit0.cb)={vdd*(1-b2_0)} v(xdac.xout2.arm0)={vdd*b2_0} v(xdac.xout2.xbit1.cb)={vdd*(1-b2_1)} v(xdac.xout2.arm1)={vdd*b2_1} v(xdac.xout2.xbit2.cb)={vdd*(1-b2_2)} v(xdac.xout2.arm2)={vdd*b2_2} v(xdac.xout2.xbit3.cb)={vdd*(1-b2_3)} v(xdac.xout2.arm3)={vdd*b2_3} v(xdac.xout2.xbit4.cb)={vdd*(1-b2_4)} v(xdac.xout2.arm4)={vdd*b2_4} v(xdac.xout2.xbit5.cb)={vdd*(1-b2_5)} v(xdac.xout2.arm5)={vdd*b2_5} v(xdac.xout2.xbit6.cb)={vdd*(1-b2_6)} v(xdac.xout2.arm6)={vdd*b2_6} v(xdac.xout2.xbit7.cb)={vdd*(1-b2_7)} v(xdac.xout2.arm7)={vdd*b2_7} v(xdac.xout2.xbit8.cb)={vdd*(1-b2_8)} v(xdac.xout2.arm8)={vdd*b2_8}

Xdac c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 th0 th1 th2 vdd 0 threshold_dac

.control
set appendwrite
let c = 0
while c < 512

  * set output k to code c + 171 k, so the outputs pass their carries at different points
  foreach out 0 1 2
    let code = c + 171*$out - 512*floor((c + 171*$out)/512)
    foreach bit 0 1 2 3 4 5 6 7 8
      let value = floor(code/2^$bit) - 2*floor(code/2^($bit + 1))
      alterparam b{$out}_{$bit}=$&value
    end
  end

  * solve, keep the three outputs and drop the plot so memory stays flat
  reset
  op
  let sweep = c
  wrdata sweep.txt sweep v(th0) v(th1) v(th2)
  destroy all
  if c % 64 = 0
    echo "dac: code $&c of 512"
  end
  let c = c + 1
end
.endc
.end
