* Size check case with nested subcircuits and instance parameters
.subckt sizer_nested a y vdd vss weight=1

* switch with its size set per instance
.subckt sizer_switch a y g vss fins=2
N1 a g y vss nmos_lvt nfin={fins} l=21n $ per instance
.ends sizer_switch

* inverter built from a switch and a pull-up
.subckt sizer_inverter a y vdd vss
Xdown y vss a vss sizer_switch fins=3
Nup y a vdd vdd pmos_lvt nfin=3 l=21n $ equal to the switch
.ends sizer_inverter

Nin a a vss vss nmos_lvt nfin=2 l=21n $ own device
Xbig a y a vss sizer_switch fins={8*weight}
Xinv y z vdd vss sizer_inverter
Xsmall z y z vss sizer_switch
Xcell z vss vdd DFFHQNx1_ASAP7_75t_L
.ends sizer_nested
