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

* start every operating point from the right complement levels, without which each point needs gmin stepping
.nodeset v(xdac.xout0.c0b)={vdd*(1-b0_0)} v(xdac.xout0.c1b)={vdd*(1-b0_1)} v(xdac.xout0.c2b)={vdd*(1-b0_2)} v(xdac.xout0.c3b)={vdd*(1-b0_3)} v(xdac.xout0.c4b)={vdd*(1-b0_4)} v(xdac.xout0.c5b)={vdd*(1-b0_5)} v(xdac.xout0.c6b)={vdd*(1-b0_6)} v(xdac.xout0.c7b)={vdd*(1-b0_7)} v(xdac.xout0.c8b)={vdd*(1-b0_8)} v(xdac.xout1.c0b)={vdd*(1-b1_0)} v(xdac.xout1.c1b)={vdd*(1-b1_1)} v(xdac.xout1.c2b)={vdd*(1-b1_2)} v(xdac.xout1.c3b)={vdd*(1-b1_3)} v(xdac.xout1.c4b)={vdd*(1-b1_4)} v(xdac.xout1.c5b)={vdd*(1-b1_5)} v(xdac.xout1.c6b)={vdd*(1-b1_6)} v(xdac.xout1.c7b)={vdd*(1-b1_7)} v(xdac.xout1.c8b)={vdd*(1-b1_8)} v(xdac.xout2.c0b)={vdd*(1-b2_0)} v(xdac.xout2.c1b)={vdd*(1-b2_1)} v(xdac.xout2.c2b)={vdd*(1-b2_2)} v(xdac.xout2.c3b)={vdd*(1-b2_3)} v(xdac.xout2.c4b)={vdd*(1-b2_4)} v(xdac.xout2.c5b)={vdd*(1-b2_5)} v(xdac.xout2.c6b)={vdd*(1-b2_6)} v(xdac.xout2.c7b)={vdd*(1-b2_7)} v(xdac.xout2.c8b)={vdd*(1-b2_8)}

Xdac c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 c2_7 c2_8 th0 th1 th2 vdd 0 threshold_dac

.control
set appendwrite
let last = 511
let c = 0
while c <= last

  * output k takes code c + 171 k, so the outputs sit on different segments
  let code = c + 0 - 512*floor((c + 0)/512)
  let bit = floor(code/1) - 2*floor(code/2)
  alterparam b0_0=$&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam b0_1=$&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam b0_2=$&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam b0_3=$&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam b0_4=$&bit
  let bit = floor(code/32) - 2*floor(code/64)
  alterparam b0_5=$&bit
  let bit = floor(code/64) - 2*floor(code/128)
  alterparam b0_6=$&bit
  let bit = floor(code/128) - 2*floor(code/256)
  alterparam b0_7=$&bit
  let bit = floor(code/256) - 2*floor(code/512)
  alterparam b0_8=$&bit
  let code = c + 171 - 512*floor((c + 171)/512)
  let bit = floor(code/1) - 2*floor(code/2)
  alterparam b1_0=$&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam b1_1=$&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam b1_2=$&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam b1_3=$&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam b1_4=$&bit
  let bit = floor(code/32) - 2*floor(code/64)
  alterparam b1_5=$&bit
  let bit = floor(code/64) - 2*floor(code/128)
  alterparam b1_6=$&bit
  let bit = floor(code/128) - 2*floor(code/256)
  alterparam b1_7=$&bit
  let bit = floor(code/256) - 2*floor(code/512)
  alterparam b1_8=$&bit
  let code = c + 342 - 512*floor((c + 342)/512)
  let bit = floor(code/1) - 2*floor(code/2)
  alterparam b2_0=$&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam b2_1=$&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam b2_2=$&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam b2_3=$&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam b2_4=$&bit
  let bit = floor(code/32) - 2*floor(code/64)
  alterparam b2_5=$&bit
  let bit = floor(code/64) - 2*floor(code/128)
  alterparam b2_6=$&bit
  let bit = floor(code/128) - 2*floor(code/256)
  alterparam b2_7=$&bit
  let bit = floor(code/256) - 2*floor(code/512)
  alterparam b2_8=$&bit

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
