* Size check case with a device that has no fin count
.subckt sizer_case a b vdd vss
Npair a b tail vss nmos_lvt nfin=12 l=21n $ pair
Nload a a vdd vdd pmos_lvt l=21n $ no nfin
.ends sizer_case
