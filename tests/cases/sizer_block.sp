* Size check case block
.subckt sizer_case a b vdd vss weight=1
.param base=4

* pair and load
Npair a b tail vss nmos_lvt nfin=12 l=21n $ pair
Nload a a vdd vdd pmos_lvt l=21n
+ nfin={base*weight} $ parameter on a continuation line
Ntail tail b vss vss nmos_lvt nfin = 6 l=21n
Rbias a b {1k*res_scale}
.ends sizer_case
