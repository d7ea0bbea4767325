* Driver level for the segment count test, 48 unit-equivalents in all

.subckt other a vss
Xignored a a a a a a vss vss driver_slice weight=1 m=5
.ends other

.subckt tx_driver p1 p2 msb msbp lsb lsbp pin vdd vss
Xmain vss msb msbp lsb lsbp core vdd vss driver_slice weight=1 count=38 $ shared main slices
Xa p1 msb msbp lsb lsbp core vdd vss driver_slice
Xb p1 msb msbp lsb lsbp core vdd vss driver_slice weight=1
Xc p1 msb msbp lsb lsbp core vdd vss driver_slice
+ weight=1
Xd p1 msb msbp lsb lsbp core vdd vss driver_slice m=5
* Xcomment p1 msb msbp lsb lsbp core vdd vss driver_slice m=100
Xh1 p2 msb msbp lsb lsbp core vdd vss driver_slice weight=0.5
Xh2 p2 msb msbp lsb lsbp core vdd vss driver_slice weight={0.5}
Xh3 p2 msb msbp lsb lsbp core vdd vss driver_slice weight=0.5 count=2
Xpad core pin vss pad
.ends tx_driver
