* Driver level with trim legs for the segment count test, 48 unit-equivalents in all

.subckt driver_trim msb lsb w0 w1 w2 w3 p0 p1 p2 p3 pad vdd vss units=1.5
Rdummy pad vss 1k
.ends driver_trim

.subckt tx_driver p1 p2 msb msbp lsb lsbp pin vdd vss
Xmain vss msb msbp lsb lsbp core vdd vss driver_slice weight=1 count=36
Xpost p1 msb msbp lsb lsbp core vdd vss driver_slice count=8
Xhalf p2 msb msbp lsb lsbp core vdd vss driver_slice weight=0.5 count=4
Xtrim msb lsb vss vss vss vdd vss vss vss vdd core vdd vss driver_trim units=0.5
Xtrim_default msb lsb vss vss vss vdd vss vss vss vdd core vdd vss driver_trim
Xpad core pin vss pad
.ends tx_driver
