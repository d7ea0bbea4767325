* Driver level with an unreadable multiplier

.subckt tx_driver p1 msb msbp lsb lsbp pin vdd vss
Xmain vss msb msbp lsb lsbp core vdd vss driver_slice weight=1 count=3x8
.ends tx_driver
