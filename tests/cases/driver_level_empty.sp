* Driver level without slices

.subckt tx_driver p1 msb msbp lsb lsbp pin vdd vss
Xpad core pin vss pad
.ends tx_driver
