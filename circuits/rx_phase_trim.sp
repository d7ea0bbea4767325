* Receive phase trim
.subckt rx_phase_trim in out code0 code1 code2 code3 code4 vdd vss

* code complements
Ncb0p codeb0 code0 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb0n codeb0 code0 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb1p codeb1 code1 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb1n codeb1 code1 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb2p codeb2 code2 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb2n codeb2 code2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb3p codeb3 code3 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb3n codeb3 code3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb4p codeb4 code4 vdd vdd pmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest
Ncb4n codeb4 code4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ static code, smallest

* Every code bit switches 2^b identical units, each on its own net, so every unit carries the same wire load
* and the steps stay even. Each bit above bit 0 puts half its units on rising and half on falling stages.

* stage 1
Nd1p s1 in vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ wider than the NMOS so a unit weighs the same on rising and falling stages at the slow corners
Nd1n s1 in vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stage driver, about 2.6 ps per unit at tt
Nt4an s1 code4 c4a vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4ap s1 codeb4 c4a vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4a c4a codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4an x4a c4a vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4ap x4a c4a vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4bn s1 code4 c4b vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4bp s1 codeb4 c4b vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4b c4b codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4bn x4b c4b vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4bp x4b c4b vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4cn s1 code4 c4c vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4cp s1 codeb4 c4c vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4c c4c codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4cn x4c c4c vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4cp x4c c4c vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3an s1 code3 c3a vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3ap s1 codeb3 c3a vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3a c3a codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3an x3a c3a vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3ap x3a c3a vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt2an s1 code2 c2a vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt2ap s1 codeb2 c2a vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz2a c2a codeb2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk2an x2a c2a vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk2ap x2a c2a vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing

* stage 2
Nd2p s2 s1 vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ wider than the NMOS so a unit weighs the same on rising and falling stages at the slow corners
Nd2n s2 s1 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stage driver, about 2.6 ps per unit at tt
Nt4dn s2 code4 c4d vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4dp s2 codeb4 c4d vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4d c4d codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4dn x4d c4d vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4dp x4d c4d vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4en s2 code4 c4e vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4ep s2 codeb4 c4e vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4e c4e codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4en x4e c4e vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4ep x4e c4e vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4fn s2 code4 c4f vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4fp s2 codeb4 c4f vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4f c4f codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4fn x4f c4f vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4fp x4f c4f vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3bn s2 code3 c3b vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3bp s2 codeb3 c3b vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3b c3b codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3bn x3b c3b vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3bp x3b c3b vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt2bn s2 code2 c2b vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt2bp s2 codeb2 c2b vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz2b c2b codeb2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk2bn x2b c2b vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk2bp x2b c2b vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing

* stage 3
Nd3p s3 s2 vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ wider than the NMOS so a unit weighs the same on rising and falling stages at the slow corners
Nd3n s3 s2 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stage driver, about 2.6 ps per unit at tt
Nt4gn s3 code4 c4g vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4gp s3 codeb4 c4g vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4g c4g codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4gn x4g c4g vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4gp x4g c4g vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4hn s3 code4 c4h vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4hp s3 codeb4 c4h vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4h c4h codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4hn x4h c4h vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4hp x4h c4h vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4in s3 code4 c4i vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4ip s3 codeb4 c4i vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4i c4i codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4in x4i c4i vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4ip x4i c4i vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3cn s3 code3 c3c vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3cp s3 codeb3 c3c vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3c c3c codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3cn x3c c3c vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3cp x3c c3c vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3dn s3 code3 c3d vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3dp s3 codeb3 c3d vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3d c3d codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3dn x3d c3d vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3dp x3d c3d vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt1an s3 code1 c1a vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt1ap s3 codeb1 c1a vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz1a c1a codeb1 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk1an x1a c1a vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk1ap x1a c1a vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing

* stage 4
Nd4p s4 s3 vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ wider than the NMOS so a unit weighs the same on rising and falling stages at the slow corners
Nd4n s4 s3 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stage driver, about 2.6 ps per unit at tt
Nt4jn s4 code4 c4j vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4jp s4 codeb4 c4j vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4j c4j codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4jn x4j c4j vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4jp x4j c4j vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4kn s4 code4 c4k vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4kp s4 codeb4 c4k vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4k c4k codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4kn x4k c4k vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4kp x4k c4k vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4ln s4 code4 c4l vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4lp s4 codeb4 c4l vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4l c4l codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4ln x4l c4l vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4lp x4l c4l vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3en s4 code3 c3e vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3ep s4 codeb3 c3e vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3e c3e codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3en x3e c3e vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3ep x3e c3e vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3fn s4 code3 c3f vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3fp s4 codeb3 c3f vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3f c3f codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3fn x3f c3f vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3fp x3f c3f vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt1bn s4 code1 c1b vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt1bp s4 codeb1 c1b vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz1b c1b codeb1 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk1bn x1b c1b vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk1bp x1b c1b vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing

* stage 5
Nd5p s5 s4 vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ wider than the NMOS so a unit weighs the same on rising and falling stages at the slow corners
Nd5n s5 s4 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stage driver, about 2.6 ps per unit at tt
Nt4mn s5 code4 c4m vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4mp s5 codeb4 c4m vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4m c4m codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4mn x4m c4m vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4mp x4m c4m vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4nn s5 code4 c4n vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4np s5 codeb4 c4n vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4n c4n codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4nn x4n c4n vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4np x4n c4n vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3gn s5 code3 c3g vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3gp s5 codeb3 c3g vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3g c3g codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3gn x3g c3g vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3gp x3g c3g vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt2cn s5 code2 c2c vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt2cp s5 codeb2 c2c vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz2c c2c codeb2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk2cn x2c c2c vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk2cp x2c c2c vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt0an s5 code0 c0a vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt0ap s5 codeb0 c0a vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz0a c0a codeb0 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk0an x0a c0a vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk0ap x0a c0a vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing

* stage 6
Nd6p s6 s5 vdd vdd pmos_lvt l=21n nfin=10 asej={10*1e-15} adej={10*1e-15} psej={10*0.13u} pdej={10*0.13u} $ wider than the NMOS so a unit weighs the same on rising and falling stages at the slow corners
Nd6n s6 s5 vss vss nmos_lvt l=21n nfin=8 asej={8*1e-15} adej={8*1e-15} psej={8*0.13u} pdej={8*0.13u} $ stage driver, about 2.6 ps per unit at tt
Nt4on s6 code4 c4o vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4op s6 codeb4 c4o vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4o c4o codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4on x4o c4o vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4op x4o c4o vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt4pn s6 code4 c4p vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt4pp s6 codeb4 c4p vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz4p c4p codeb4 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk4pn x4p c4p vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk4pp x4p c4p vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt3hn s6 code3 c3h vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt3hp s6 codeb3 c3h vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz3h c3h codeb3 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk3hn x3h c3h vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk3hp x3h c3h vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing
Nt2dn s6 code2 c2d vss nmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ low enough that the unit charges within the edge
Nt2dp s6 codeb2 c2d vdd pmos_lvt l=21n nfin=5 asej={5*1e-15} adej={5*1e-15} psej={5*0.13u} pdej={5*0.13u} $ passes the high half of the swing
Nz2d c2d codeb2 vss vss nmos_lvt l=21n nfin=1 asej={1*1e-15} adej={1*1e-15} psej={1*0.13u} pdej={1*0.13u} $ grounds the unit while it is off, smallest
Nk2dn x2d c2d vss vss nmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load
Nk2dp x2d c2d vdd vdd pmos_lvt l=21n nfin=6 asej={6*1e-15} adej={6*1e-15} psej={6*0.13u} pdej={6*0.13u} $ unit gate load, pairs with the NMOS so the load is even over the swing

* spine driver
Nb1p t1 s6 vdd vdd pmos_lvt l=21n nfin=24 asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ fan-out 4 taper
Nb1n t1 s6 vss vss nmos_lvt l=21n nfin=24 asej={24*1e-15} adej={24*1e-15} psej={24*0.13u} pdej={24*0.13u} $ fan-out 4 taper
Nb2p out t1 vdd vdd pmos_lvt l=21n nfin=96 asej={96*1e-15} adej={96*1e-15} psej={96*0.13u} pdej={96*0.13u} $ drives about 190 fF of spine and taps
Nb2n out t1 vss vss nmos_lvt l=21n nfin=96 asej={96*1e-15} adej={96*1e-15} psej={96*0.13u} pdej={96*0.13u} $ drives about 190 fF of spine and taps

* wire loads
Cw_codeb0 codeb0 vss {0.15f*wire_scale*cap_scale}
Cw_codeb1 codeb1 vss {0.15f*wire_scale*cap_scale}
Cw_codeb2 codeb2 vss {0.15f*wire_scale*cap_scale}
Cw_codeb3 codeb3 vss {0.15f*wire_scale*cap_scale}
Cw_codeb4 codeb4 vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_c4a c4a vss {0.15f*wire_scale*cap_scale}
Cw_x4a x4a vss {0.15f*wire_scale*cap_scale}
Cw_c4b c4b vss {0.15f*wire_scale*cap_scale}
Cw_x4b x4b vss {0.15f*wire_scale*cap_scale}
Cw_c4c c4c vss {0.15f*wire_scale*cap_scale}
Cw_x4c x4c vss {0.15f*wire_scale*cap_scale}
Cw_c3a c3a vss {0.15f*wire_scale*cap_scale}
Cw_x3a x3a vss {0.15f*wire_scale*cap_scale}
Cw_c2a c2a vss {0.15f*wire_scale*cap_scale}
Cw_x2a x2a vss {0.15f*wire_scale*cap_scale}
Cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
Cw_c4d c4d vss {0.15f*wire_scale*cap_scale}
Cw_x4d x4d vss {0.15f*wire_scale*cap_scale}
Cw_c4e c4e vss {0.15f*wire_scale*cap_scale}
Cw_x4e x4e vss {0.15f*wire_scale*cap_scale}
Cw_c4f c4f vss {0.15f*wire_scale*cap_scale}
Cw_x4f x4f vss {0.15f*wire_scale*cap_scale}
Cw_c3b c3b vss {0.15f*wire_scale*cap_scale}
Cw_x3b x3b vss {0.15f*wire_scale*cap_scale}
Cw_c2b c2b vss {0.15f*wire_scale*cap_scale}
Cw_x2b x2b vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
Cw_c4g c4g vss {0.15f*wire_scale*cap_scale}
Cw_x4g x4g vss {0.15f*wire_scale*cap_scale}
Cw_c4h c4h vss {0.15f*wire_scale*cap_scale}
Cw_x4h x4h vss {0.15f*wire_scale*cap_scale}
Cw_c4i c4i vss {0.15f*wire_scale*cap_scale}
Cw_x4i x4i vss {0.15f*wire_scale*cap_scale}
Cw_c3c c3c vss {0.15f*wire_scale*cap_scale}
Cw_x3c x3c vss {0.15f*wire_scale*cap_scale}
Cw_c3d c3d vss {0.15f*wire_scale*cap_scale}
Cw_x3d x3d vss {0.15f*wire_scale*cap_scale}
Cw_c1a c1a vss {0.15f*wire_scale*cap_scale}
Cw_x1a x1a vss {0.15f*wire_scale*cap_scale}
Cw_s4 s4 vss {0.15f*wire_scale*cap_scale}
Cw_c4j c4j vss {0.15f*wire_scale*cap_scale}
Cw_x4j x4j vss {0.15f*wire_scale*cap_scale}
Cw_c4k c4k vss {0.15f*wire_scale*cap_scale}
Cw_x4k x4k vss {0.15f*wire_scale*cap_scale}
Cw_c4l c4l vss {0.15f*wire_scale*cap_scale}
Cw_x4l x4l vss {0.15f*wire_scale*cap_scale}
Cw_c3e c3e vss {0.15f*wire_scale*cap_scale}
Cw_x3e x3e vss {0.15f*wire_scale*cap_scale}
Cw_c3f c3f vss {0.15f*wire_scale*cap_scale}
Cw_x3f x3f vss {0.15f*wire_scale*cap_scale}
Cw_c1b c1b vss {0.15f*wire_scale*cap_scale}
Cw_x1b x1b vss {0.15f*wire_scale*cap_scale}
Cw_s5 s5 vss {0.15f*wire_scale*cap_scale}
Cw_c4m c4m vss {0.15f*wire_scale*cap_scale}
Cw_x4m x4m vss {0.15f*wire_scale*cap_scale}
Cw_c4n c4n vss {0.15f*wire_scale*cap_scale}
Cw_x4n x4n vss {0.15f*wire_scale*cap_scale}
Cw_c3g c3g vss {0.15f*wire_scale*cap_scale}
Cw_x3g x3g vss {0.15f*wire_scale*cap_scale}
Cw_c2c c2c vss {0.15f*wire_scale*cap_scale}
Cw_x2c x2c vss {0.15f*wire_scale*cap_scale}
Cw_c0a c0a vss {0.15f*wire_scale*cap_scale}
Cw_x0a x0a vss {0.15f*wire_scale*cap_scale}
Cw_s6 s6 vss {0.15f*wire_scale*cap_scale}
Cw_c4o c4o vss {0.15f*wire_scale*cap_scale}
Cw_x4o x4o vss {0.15f*wire_scale*cap_scale}
Cw_c4p c4p vss {0.15f*wire_scale*cap_scale}
Cw_x4p x4p vss {0.15f*wire_scale*cap_scale}
Cw_c3h c3h vss {0.15f*wire_scale*cap_scale}
Cw_x3h x3h vss {0.15f*wire_scale*cap_scale}
Cw_c2d c2d vss {0.15f*wire_scale*cap_scale}
Cw_x2d x2d vss {0.15f*wire_scale*cap_scale}
Cw_t1 t1 vss {0.15f*wire_scale*cap_scale}
Cw_out out vss {0.15f*wire_scale*cap_scale}
.ends rx_phase_trim
