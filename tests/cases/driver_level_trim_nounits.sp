* Driver level whose trim legs have no units anywhere

.subckt tx_driver p1 msb msbp lsb lsbp pin vdd vss
Xmain vss msb msbp lsb lsbp core vdd vss driver_slice weight=1 count=46
Xtrim msb lsb vss vss vss vdd vss vss vss vdd core vdd vss driver_trim
Xpad core pin vss pad
.ends tx_driver
