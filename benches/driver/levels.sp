* Driver static levels at every trim code
.include @HEADER@
.include @NETLIST@
.include @LEVEL@

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* data planes and trim code, one parameter a bit
.param msb_bit=0 lsb_bit=0 w0=0 w1=0 w2=0 w3=1 p0=0 p1=0 p2=0 p3=1
Vmsb msb_source 0 {msb_bit*vdd}
Vlsb lsb_source 0 {lsb_bit*vdd}
Rmsb msb_source msb 200
Rlsb lsb_source lsb 200
Rmsb_post vss msb_post 200
Rlsb_post vss lsb_post 200
Rpost post vss 1k
Vw0 wtrim0 0 {w0*vdd}
Vw1 wtrim1 0 {w1*vdd}
Vw2 wtrim2 0 {w2*vdd}
Vw3 wtrim3 0 {w3*vdd}
Vp0 ptrim0 0 {p0*vdd}
Vp1 ptrim1 0 {p1*vdd}
Vp2 ptrim2 0 {p2*vdd}
Vp3 ptrim3 0 {p3*vdd}

* driver, pad and far-end pad and termination
Xdriver post post post post post post post post post post post post
+ msb msb_post lsb lsb_post wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss @DRIVER@
Xfar_pad far pin vss pad
Xterm far vss termination

* Start every operating point near its solution. Without the nodesets each point needs dynamic
* gmin stepping, about 1 s a point.
@NODESET@

.control
@POINTS@
.endc
.end
