* Size check case with no .ends
.subckt sizer_case a b vdd vss
Npair a b tail vss nmos_lvt nfin=12 l=21n $ pair
