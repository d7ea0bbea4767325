* Size check case with a helper subcircuit beside the block
.subckt sizer_helper_switch a y g vss fins=2
N1 a g y vss nmos_lvt nfin={fins} l=21n $ per instance
.ends sizer_helper_switch

.subckt sizer_helper_block a y vss
Xone a y a vss sizer_helper_switch fins=5
Xtwo y a y vss sizer_helper_switch
.ends sizer_helper_block
