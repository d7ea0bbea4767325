* Size check case with a multiplier on an instance
.subckt sizer_multiplied a y vss
.subckt sizer_switch a y g vss fins=2
N1 a g y vss nmos_lvt nfin={fins} l=21n $ per instance
.ends sizer_switch
Xbig a y a vss sizer_switch fins=2 m=4
.ends sizer_multiplied
