* Size check case whose half slice leaves half a fin
.subckt sizer_case a b vdd vss weight=1
Npair a b tail vss nmos_lvt nfin=12 l=21n $ pair
Nload a a vdd vdd pmos_lvt l=21n nfin={3*weight} $ 1.5 fins at weight 0.5
Ntail tail b vss vss nmos_lvt nfin=6 l=21n $ tail
.ends sizer_case
