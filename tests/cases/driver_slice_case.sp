* Slice definition for the segment count test

.subckt driver_slice post msb msb_post lsb lsb_post pad vdd vss weight=1 count=1
Rdummy pad vss 1k
.ends driver_slice
