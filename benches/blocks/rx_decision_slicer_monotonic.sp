* strongarm_slicer trip point against trim code
.include header.spice
.include cells.spice

* supplies and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
rclk clks clk 100
vhi hi 0 {vdd}
vlo lo 0 0
vrefb refsb 0 {0.0833*vdd}
vreft refst 0 {0.4167*vdd}

* input offsets from the threshold, set by the search
.param offb0=0 offb8=0 offb16=0 offb24=0 offb28=0 offb29=0 offb30=0 offb31=0 offb32=0 offb33=0 offb34=0 offb35=0
.param offb36=0 offb40=0 offb48=0 offb56=0 offb63=0 offt0=0 offt8=0 offt16=0 offt24=0 offt28=0 offt29=0 offt30=0
.param offt31=0 offt32=0 offt33=0 offt34=0 offt35=0 offt36=0 offt40=0 offt48=0 offt56=0 offt63=0

* one slicer a code at the bottom threshold, each with its own DAC stand-in
vinb0 inb0 0 {0.0833*vdd+offb0}
rrefb0 refsb refb0 400k
crefb0 refb0 0 1p
Xb0 inb0 refb0 clk lo lo lo hi hi hi hi lo lo lo hi hi hi lo q_b0 qb_b0 vdd 0 strongarm_slicer
Cq_b0 q_b0 0 1.5f
Cqb_b0 qb_b0 0 1.5f
vinb8 inb8 0 {0.0833*vdd+offb8}
rrefb8 refsb refb8 400k
crefb8 refb8 0 1p
Xb8 inb8 refb8 clk lo lo hi hi hi hi lo lo lo lo hi hi hi lo q_b8 qb_b8 vdd 0 strongarm_slicer
Cq_b8 q_b8 0 1.5f
Cqb_b8 qb_b8 0 1.5f
vinb16 inb16 0 {0.0833*vdd+offb16}
rrefb16 refsb refb16 400k
crefb16 refb16 0 1p
Xb16 inb16 refb16 clk lo lo lo hi hi hi hi hi lo lo lo hi hi lo q_b16 qb_b16 vdd 0 strongarm_slicer
Cq_b16 q_b16 0 1.5f
Cqb_b16 qb_b16 0 1.5f
vinb24 inb24 0 {0.0833*vdd+offb24}
rrefb24 refsb refb24 400k
crefb24 refb24 0 1p
Xb24 inb24 refb24 clk lo lo hi hi hi hi lo hi lo lo lo hi hi lo q_b24 qb_b24 vdd 0 strongarm_slicer
Cq_b24 q_b24 0 1.5f
Cqb_b24 qb_b24 0 1.5f
vinb28 inb28 0 {0.0833*vdd+offb28}
rrefb28 refsb refb28 400k
crefb28 refb28 0 1p
Xb28 inb28 refb28 clk lo hi hi hi hi lo lo hi lo lo lo hi hi lo q_b28 qb_b28 vdd 0 strongarm_slicer
Cq_b28 q_b28 0 1.5f
Cqb_b28 qb_b28 0 1.5f
vinb29 inb29 0 {0.0833*vdd+offb29}
rrefb29 refsb refb29 400k
crefb29 refb29 0 1p
Xb29 inb29 refb29 clk lo hi hi lo hi lo lo hi lo lo lo hi hi lo q_b29 qb_b29 vdd 0 strongarm_slicer
Cq_b29 q_b29 0 1.5f
Cqb_b29 qb_b29 0 1.5f
vinb30 inb30 0 {0.0833*vdd+offb30}
rrefb30 refsb refb30 400k
crefb30 refb30 0 1p
Xb30 inb30 refb30 clk hi hi hi hi lo lo lo hi lo lo lo hi hi lo q_b30 qb_b30 vdd 0 strongarm_slicer
Cq_b30 q_b30 0 1.5f
Cqb_b30 qb_b30 0 1.5f
vinb31 inb31 0 {0.0833*vdd+offb31}
rrefb31 refsb refb31 400k
crefb31 refb31 0 1p
Xb31 inb31 refb31 clk hi hi hi lo lo lo lo hi lo lo lo hi hi lo q_b31 qb_b31 vdd 0 strongarm_slicer
Cq_b31 q_b31 0 1.5f
Cqb_b31 qb_b31 0 1.5f
vinb32 inb32 0 {0.0833*vdd+offb32}
rrefb32 refsb refb32 400k
crefb32 refb32 0 1p
Xb32 inb32 refb32 clk lo lo lo hi hi hi hi hi hi lo lo lo hi lo q_b32 qb_b32 vdd 0 strongarm_slicer
Cq_b32 q_b32 0 1.5f
Cqb_b32 qb_b32 0 1.5f
vinb33 inb33 0 {0.0833*vdd+offb33}
rrefb33 refsb refb33 400k
crefb33 refb33 0 1p
Xb33 inb33 refb33 clk lo lo lo lo hi hi hi hi hi lo lo lo hi lo q_b33 qb_b33 vdd 0 strongarm_slicer
Cq_b33 q_b33 0 1.5f
Cqb_b33 qb_b33 0 1.5f
vinb34 inb34 0 {0.0833*vdd+offb34}
rrefb34 refsb refb34 400k
crefb34 refb34 0 1p
Xb34 inb34 refb34 clk hi lo lo hi lo hi hi hi hi lo lo lo hi lo q_b34 qb_b34 vdd 0 strongarm_slicer
Cq_b34 q_b34 0 1.5f
Cqb_b34 qb_b34 0 1.5f
vinb35 inb35 0 {0.0833*vdd+offb35}
rrefb35 refsb refb35 400k
crefb35 refb35 0 1p
Xb35 inb35 refb35 clk hi lo lo lo lo hi hi hi hi lo lo lo hi lo q_b35 qb_b35 vdd 0 strongarm_slicer
Cq_b35 q_b35 0 1.5f
Cqb_b35 qb_b35 0 1.5f
vinb36 inb36 0 {0.0833*vdd+offb36}
rrefb36 refsb refb36 400k
crefb36 refb36 0 1p
Xb36 inb36 refb36 clk lo hi lo hi hi lo hi hi hi lo lo lo hi lo q_b36 qb_b36 vdd 0 strongarm_slicer
Cq_b36 q_b36 0 1.5f
Cqb_b36 qb_b36 0 1.5f
vinb40 inb40 0 {0.0833*vdd+offb40}
rrefb40 refsb refb40 400k
crefb40 refb40 0 1p
Xb40 inb40 refb40 clk lo lo hi hi hi hi lo hi hi lo lo lo hi lo q_b40 qb_b40 vdd 0 strongarm_slicer
Cq_b40 q_b40 0 1.5f
Cqb_b40 qb_b40 0 1.5f
vinb48 inb48 0 {0.0833*vdd+offb48}
rrefb48 refsb refb48 400k
crefb48 refb48 0 1p
Xb48 inb48 refb48 clk lo lo lo hi hi hi hi hi hi hi lo lo lo lo q_b48 qb_b48 vdd 0 strongarm_slicer
Cq_b48 q_b48 0 1.5f
Cqb_b48 qb_b48 0 1.5f
vinb56 inb56 0 {0.0833*vdd+offb56}
rrefb56 refsb refb56 400k
crefb56 refb56 0 1p
Xb56 inb56 refb56 clk lo lo hi hi hi hi lo hi hi hi lo lo lo lo q_b56 qb_b56 vdd 0 strongarm_slicer
Cq_b56 q_b56 0 1.5f
Cqb_b56 qb_b56 0 1.5f
vinb63 inb63 0 {0.0833*vdd+offb63}
rrefb63 refsb refb63 400k
crefb63 refb63 0 1p
Xb63 inb63 refb63 clk hi hi hi lo lo lo lo hi hi hi lo lo lo lo q_b63 qb_b63 vdd 0 strongarm_slicer
Cq_b63 q_b63 0 1.5f
Cqb_b63 qb_b63 0 1.5f

* one slicer a code at the top threshold, each with its own DAC stand-in
vint0 int0 0 {0.4167*vdd+offt0}
rreft0 refst reft0 400k
creft0 reft0 0 1p
Xt0 int0 reft0 clk lo lo lo hi hi hi hi lo lo lo hi hi hi lo q_t0 qb_t0 vdd 0 strongarm_slicer
Cq_t0 q_t0 0 1.5f
Cqb_t0 qb_t0 0 1.5f
vint8 int8 0 {0.4167*vdd+offt8}
rreft8 refst reft8 400k
creft8 reft8 0 1p
Xt8 int8 reft8 clk lo lo hi hi hi hi lo lo lo lo hi hi hi lo q_t8 qb_t8 vdd 0 strongarm_slicer
Cq_t8 q_t8 0 1.5f
Cqb_t8 qb_t8 0 1.5f
vint16 int16 0 {0.4167*vdd+offt16}
rreft16 refst reft16 400k
creft16 reft16 0 1p
Xt16 int16 reft16 clk lo lo lo hi hi hi hi hi lo lo lo hi hi lo q_t16 qb_t16 vdd 0 strongarm_slicer
Cq_t16 q_t16 0 1.5f
Cqb_t16 qb_t16 0 1.5f
vint24 int24 0 {0.4167*vdd+offt24}
rreft24 refst reft24 400k
creft24 reft24 0 1p
Xt24 int24 reft24 clk lo lo hi hi hi hi lo hi lo lo lo hi hi lo q_t24 qb_t24 vdd 0 strongarm_slicer
Cq_t24 q_t24 0 1.5f
Cqb_t24 qb_t24 0 1.5f
vint28 int28 0 {0.4167*vdd+offt28}
rreft28 refst reft28 400k
creft28 reft28 0 1p
Xt28 int28 reft28 clk lo hi hi hi hi lo lo hi lo lo lo hi hi lo q_t28 qb_t28 vdd 0 strongarm_slicer
Cq_t28 q_t28 0 1.5f
Cqb_t28 qb_t28 0 1.5f
vint29 int29 0 {0.4167*vdd+offt29}
rreft29 refst reft29 400k
creft29 reft29 0 1p
Xt29 int29 reft29 clk lo hi hi lo hi lo lo hi lo lo lo hi hi lo q_t29 qb_t29 vdd 0 strongarm_slicer
Cq_t29 q_t29 0 1.5f
Cqb_t29 qb_t29 0 1.5f
vint30 int30 0 {0.4167*vdd+offt30}
rreft30 refst reft30 400k
creft30 reft30 0 1p
Xt30 int30 reft30 clk hi hi hi hi lo lo lo hi lo lo lo hi hi lo q_t30 qb_t30 vdd 0 strongarm_slicer
Cq_t30 q_t30 0 1.5f
Cqb_t30 qb_t30 0 1.5f
vint31 int31 0 {0.4167*vdd+offt31}
rreft31 refst reft31 400k
creft31 reft31 0 1p
Xt31 int31 reft31 clk hi hi hi lo lo lo lo hi lo lo lo hi hi lo q_t31 qb_t31 vdd 0 strongarm_slicer
Cq_t31 q_t31 0 1.5f
Cqb_t31 qb_t31 0 1.5f
vint32 int32 0 {0.4167*vdd+offt32}
rreft32 refst reft32 400k
creft32 reft32 0 1p
Xt32 int32 reft32 clk lo lo lo hi hi hi hi hi hi lo lo lo hi lo q_t32 qb_t32 vdd 0 strongarm_slicer
Cq_t32 q_t32 0 1.5f
Cqb_t32 qb_t32 0 1.5f
vint33 int33 0 {0.4167*vdd+offt33}
rreft33 refst reft33 400k
creft33 reft33 0 1p
Xt33 int33 reft33 clk lo lo lo lo hi hi hi hi hi lo lo lo hi lo q_t33 qb_t33 vdd 0 strongarm_slicer
Cq_t33 q_t33 0 1.5f
Cqb_t33 qb_t33 0 1.5f
vint34 int34 0 {0.4167*vdd+offt34}
rreft34 refst reft34 400k
creft34 reft34 0 1p
Xt34 int34 reft34 clk hi lo lo hi lo hi hi hi hi lo lo lo hi lo q_t34 qb_t34 vdd 0 strongarm_slicer
Cq_t34 q_t34 0 1.5f
Cqb_t34 qb_t34 0 1.5f
vint35 int35 0 {0.4167*vdd+offt35}
rreft35 refst reft35 400k
creft35 reft35 0 1p
Xt35 int35 reft35 clk hi lo lo lo lo hi hi hi hi lo lo lo hi lo q_t35 qb_t35 vdd 0 strongarm_slicer
Cq_t35 q_t35 0 1.5f
Cqb_t35 qb_t35 0 1.5f
vint36 int36 0 {0.4167*vdd+offt36}
rreft36 refst reft36 400k
creft36 reft36 0 1p
Xt36 int36 reft36 clk lo hi lo hi hi lo hi hi hi lo lo lo hi lo q_t36 qb_t36 vdd 0 strongarm_slicer
Cq_t36 q_t36 0 1.5f
Cqb_t36 qb_t36 0 1.5f
vint40 int40 0 {0.4167*vdd+offt40}
rreft40 refst reft40 400k
creft40 reft40 0 1p
Xt40 int40 reft40 clk lo lo hi hi hi hi lo hi hi lo lo lo hi lo q_t40 qb_t40 vdd 0 strongarm_slicer
Cq_t40 q_t40 0 1.5f
Cqb_t40 qb_t40 0 1.5f
vint48 int48 0 {0.4167*vdd+offt48}
rreft48 refst reft48 400k
creft48 reft48 0 1p
Xt48 int48 reft48 clk lo lo lo hi hi hi hi hi hi hi lo lo lo lo q_t48 qb_t48 vdd 0 strongarm_slicer
Cq_t48 q_t48 0 1.5f
Cqb_t48 qb_t48 0 1.5f
vint56 int56 0 {0.4167*vdd+offt56}
rreft56 refst reft56 400k
creft56 reft56 0 1p
Xt56 int56 reft56 clk lo lo hi hi hi hi lo hi hi hi lo lo lo lo q_t56 qb_t56 vdd 0 strongarm_slicer
Cq_t56 q_t56 0 1.5f
Cqb_t56 qb_t56 0 1.5f
vint63 int63 0 {0.4167*vdd+offt63}
rreft63 refst reft63 400k
creft63 reft63 0 1p
Xt63 int63 reft63 clk hi hi hi lo lo lo lo hi hi hi lo lo lo lo q_t63 qb_t63 vdd 0 strongarm_slicer
Cq_t63 q_t63 0 1.5f
Cqb_t63 qb_t63 0 1.5f

* start from set node voltages because the operating point fails to converge at ss_cold
.ic v(refb0)={0.0833*vdd} v(xb0.gtrim)={0.0833*vdd} v(xb0.gref)={0.0833*vdd}
.ic v(refb8)={0.0833*vdd} v(xb8.gtrim)={0.0833*vdd} v(xb8.gref)={0.0833*vdd}
.ic v(refb16)={0.0833*vdd} v(xb16.gtrim)={0.0833*vdd} v(xb16.gref)={0.0833*vdd}
.ic v(refb24)={0.0833*vdd} v(xb24.gtrim)={0.0833*vdd} v(xb24.gref)={0.0833*vdd}
.ic v(refb28)={0.0833*vdd} v(xb28.gtrim)={0.0833*vdd} v(xb28.gref)={0.0833*vdd}
.ic v(refb29)={0.0833*vdd} v(xb29.gtrim)={0.0833*vdd} v(xb29.gref)={0.0833*vdd}
.ic v(refb30)={0.0833*vdd} v(xb30.gtrim)={0.0833*vdd} v(xb30.gref)={0.0833*vdd}
.ic v(refb31)={0.0833*vdd} v(xb31.gtrim)={0.0833*vdd} v(xb31.gref)={0.0833*vdd}
.ic v(refb32)={0.0833*vdd} v(xb32.gtrim)={0.0833*vdd} v(xb32.gref)={0.0833*vdd}
.ic v(refb33)={0.0833*vdd} v(xb33.gtrim)={0.0833*vdd} v(xb33.gref)={0.0833*vdd}
.ic v(refb34)={0.0833*vdd} v(xb34.gtrim)={0.0833*vdd} v(xb34.gref)={0.0833*vdd}
.ic v(refb35)={0.0833*vdd} v(xb35.gtrim)={0.0833*vdd} v(xb35.gref)={0.0833*vdd}
.ic v(refb36)={0.0833*vdd} v(xb36.gtrim)={0.0833*vdd} v(xb36.gref)={0.0833*vdd}
.ic v(refb40)={0.0833*vdd} v(xb40.gtrim)={0.0833*vdd} v(xb40.gref)={0.0833*vdd}
.ic v(refb48)={0.0833*vdd} v(xb48.gtrim)={0.0833*vdd} v(xb48.gref)={0.0833*vdd}
.ic v(refb56)={0.0833*vdd} v(xb56.gtrim)={0.0833*vdd} v(xb56.gref)={0.0833*vdd}
.ic v(refb63)={0.0833*vdd} v(xb63.gtrim)={0.0833*vdd} v(xb63.gref)={0.0833*vdd}
.ic v(reft0)={0.4167*vdd} v(xt0.gtrim)={0.4167*vdd} v(xt0.gref)={0.4167*vdd}
.ic v(reft8)={0.4167*vdd} v(xt8.gtrim)={0.4167*vdd} v(xt8.gref)={0.4167*vdd}
.ic v(reft16)={0.4167*vdd} v(xt16.gtrim)={0.4167*vdd} v(xt16.gref)={0.4167*vdd}
.ic v(reft24)={0.4167*vdd} v(xt24.gtrim)={0.4167*vdd} v(xt24.gref)={0.4167*vdd}
.ic v(reft28)={0.4167*vdd} v(xt28.gtrim)={0.4167*vdd} v(xt28.gref)={0.4167*vdd}
.ic v(reft29)={0.4167*vdd} v(xt29.gtrim)={0.4167*vdd} v(xt29.gref)={0.4167*vdd}
.ic v(reft30)={0.4167*vdd} v(xt30.gtrim)={0.4167*vdd} v(xt30.gref)={0.4167*vdd}
.ic v(reft31)={0.4167*vdd} v(xt31.gtrim)={0.4167*vdd} v(xt31.gref)={0.4167*vdd}
.ic v(reft32)={0.4167*vdd} v(xt32.gtrim)={0.4167*vdd} v(xt32.gref)={0.4167*vdd}
.ic v(reft33)={0.4167*vdd} v(xt33.gtrim)={0.4167*vdd} v(xt33.gref)={0.4167*vdd}
.ic v(reft34)={0.4167*vdd} v(xt34.gtrim)={0.4167*vdd} v(xt34.gref)={0.4167*vdd}
.ic v(reft35)={0.4167*vdd} v(xt35.gtrim)={0.4167*vdd} v(xt35.gref)={0.4167*vdd}
.ic v(reft36)={0.4167*vdd} v(xt36.gtrim)={0.4167*vdd} v(xt36.gref)={0.4167*vdd}
.ic v(reft40)={0.4167*vdd} v(xt40.gtrim)={0.4167*vdd} v(xt40.gref)={0.4167*vdd}
.ic v(reft48)={0.4167*vdd} v(xt48.gtrim)={0.4167*vdd} v(xt48.gref)={0.4167*vdd}
.ic v(reft56)={0.4167*vdd} v(xt56.gtrim)={0.4167*vdd} v(xt56.gref)={0.4167*vdd}
.ic v(reft63)={0.4167*vdd} v(xt63.gtrim)={0.4167*vdd} v(xt63.gref)={0.4167*vdd}

.save v(q_b0) v(q_b8) v(q_b16) v(q_b24) v(q_b28) v(q_b29) v(q_b30) v(q_b31) v(q_b32) v(q_b33) v(q_b34) v(q_b35) v(q_b36) v(q_b40) v(q_b48) v(q_b56) v(q_b63)
.save v(q_t0) v(q_t8) v(q_t16) v(q_t24) v(q_t28) v(q_t29) v(q_t30) v(q_t31) v(q_t32) v(q_t33) v(q_t34) v(q_t35) v(q_t36) v(q_t40) v(q_t48) v(q_t56) v(q_t63)

.control
* Assign the search vectors by index only. A whole-vector let after a tran makes a new vector in the
* tran plot, and the next round would read the stale copy in the constant plot.
let codes = vector(17)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 28
let codes[5] = 29
let codes[6] = 30
let codes[7] = 31
let codes[8] = 32
let codes[9] = 33
let codes[10] = 34
let codes[11] = 35
let codes[12] = 36
let codes[13] = 40
let codes[14] = 48
let codes[15] = 56
let codes[16] = 63
let low = vector(34)
let high = vector(34)
let middle = vector(34)
let start = vector(34)
let width = vector(34)
let supply = @vdd[dc]
let rounds = 9

* centre each window on a straight trim line
let index = 0
foreach code 0 8 16 24 28 29 30 31 32 33 34 35 36 40 48 56 63
  let start[index] = ($code - 32)*4m
  let width[index] = 128m
  let low[index] = start[index] - width[index]
  let high[index] = start[index] + width[index]
  let index = index + 1
end
foreach code 0 8 16 24 28 29 30 31 32 33 34 35 36 40 48 56 63
  let start[index] = ($code - 32)*1.5m
  let width[index] = 128m
  let low[index] = start[index] - width[index]
  let high[index] = start[index] + width[index]
  let index = index + 1
end

* bisect every slicer at once, reading the share of high decisions over the last two cycles
let round = 0
while round < rounds
  let index = 0
  foreach name b0 b8 b16 b24 b28 b29 b30 b31 b32 b33 b34 b35 b36 b40 b48 b56 b63 t0 t8 t16 t24 t28 t29 t30 t31 t32 t33 t34 t35 t36 t40 t48 t56 t63
    let middle[index] = (low[index] + high[index])/2
    let value = middle[index]
    alterparam off$name = $&value
    let index = index + 1
  end
  reset
  tran 4p 1.45n uic
  let index = 0
  foreach name b0 b8 b16 b24 b28 b29 b30 b31 b32 b33 b34 b35 b36 b40 b48 b56 b63 t0 t8 t16 t24 t28 t29 t30 t31 t32 t33 t34 t35 t36 t40 t48 t56 t63
    let share = -1
    meas tran share avg v(q_$name) from=0.95n to=1.45n
    if (share < -0.1*supply) | (share > 1.1*supply)
      echo "slicer_monotonic: no decision share for $name"
      quit 1
    end
    if share > supply/2
      let high[index] = middle[index]
    else
      let low[index] = middle[index]
    end
    let index = index + 1
  end
  let round = round + 1
  let bracket = (high[0] - low[0])*1000
  echo "slicer_monotonic: round $&round of $&rounds, bracket $&bracket mV at the bottom threshold"
  destroy all
end

* print trip points, steps and reversals in code order for each threshold
let outside = 0
let index = 0
let largest_step = 0
let largest_reversal = 0
let previous = 0
let first = index
foreach code 0 8 16 24 28 29 30 31 32 33 34 35 36 40 48 56 63
  let trip = (low[index] + high[index])/2*1000
  if (high[index] > start[index] + 0.999*width[index]) | (low[index] < start[index] - 0.999*width[index])
    echo "slicer_monotonic: bottom code $code outside the search window"
    let outside = outside + 1
  end
  if index > first
    let gap = codes[index - first] - codes[index - first - 1]
    let step = (trip - previous)/gap
    if step > largest_step
      let largest_step = step
    end
    if previous - trip > largest_reversal
      let largest_reversal = previous - trip
    end
  end
  echo "trip_mv bottom code $code = $&trip"
  let previous = trip
  let index = index + 1
end
let down = (low[first + 8] + high[first + 8] - low[first] - high[first])/2*1000
let up = (low[first + 16] + high[first + 16] - low[first + 8] - high[first + 8])/2*1000
echo "trim_range_down_mv_bottom = $&down"
echo "trim_range_up_mv_bottom = $&up"
echo "largest_step_mv_bottom = $&largest_step"
echo "largest_reversal_mv_bottom = $&largest_reversal"
let largest_step = 0
let largest_reversal = 0
let previous = 0
let first = index
foreach code 0 8 16 24 28 29 30 31 32 33 34 35 36 40 48 56 63
  let trip = (low[index] + high[index])/2*1000
  if (high[index] > start[index] + 0.999*width[index]) | (low[index] < start[index] - 0.999*width[index])
    echo "slicer_monotonic: top code $code outside the search window"
    let outside = outside + 1
  end
  if index > first
    let gap = codes[index - first] - codes[index - first - 1]
    let step = (trip - previous)/gap
    if step > largest_step
      let largest_step = step
    end
    if previous - trip > largest_reversal
      let largest_reversal = previous - trip
    end
  end
  echo "trip_mv top code $code = $&trip"
  let previous = trip
  let index = index + 1
end
let down = (low[first + 8] + high[first + 8] - low[first] - high[first])/2*1000
let up = (low[first + 16] + high[first + 16] - low[first + 8] - high[first + 8])/2*1000
echo "trim_range_down_mv_top = $&down"
echo "trim_range_up_mv_top = $&up"
echo "largest_step_mv_top = $&largest_step"
echo "largest_reversal_mv_top = $&largest_reversal"
echo "codes_outside_window = $&outside"
if outside > 0
  quit 1
end
.endc
.end
