* Gorva kit tables: LVT device sweeps
.include header.spice

* probe the corner supply
vsup sup 0 {vdd}
rsup sup 0 1k

* nmos_lvt at one and eight fins
vgn gn 0 0
vdn dn 0 0.35
vmn1 dn dn1 0
Nn1 dn1 gn 0 0 nmos_lvt l=21n nfin=1 asej=1e-15 adej=1e-15 psej=0.13u pdej=0.13u
vmn8 dn dn8 0
Nn8 dn8 gn 0 0 nmos_lvt l=21n nfin=8 asej=8e-15 adej=8e-15 psej=1.04u pdej=1.04u

* pmos_lvt at one and eight fins, source at ground and biased negative
vgp gp 0 0
vdp dp 0 -0.35
vmp1 dp dp1 0
Np1 dp1 gp 0 0 pmos_lvt l=21n nfin=1 asej=1e-15 adej=1e-15 psej=0.13u pdej=0.13u
vmp8 dp dp8 0
Np8 dp8 gp 0 0 pmos_lvt l=21n nfin=8 asej=8e-15 adej=8e-15 psej=1.04u pdej=1.04u

.control
op
let vmax = v(sup)
set vtop = "$&vmax"
echo "tables: corner vdd $vtop"

set wr_singlescale
set wr_vecnames
set appendwrite

* Name every operating-point value in a save line, or the sweep keeps only the value
* of the last point.
save v(gn) v(dn) v(gp) v(dp) i(vmn1) i(vmn8) i(vmp1) i(vmp8)
save @nn1[gm] @nn1[gds] @nn1[cgg] @nn1[cgs] @nn1[cgd] @nn1[cdd]
save @nn8[gm] @nn8[gds] @nn8[cgg] @nn8[cgs] @nn8[cgd] @nn8[cdd]
save @np1[gm] @np1[gds] @np1[cgg] @np1[cgs] @np1[cgd] @np1[cdd]
save @np8[gm] @np8[gds] @np8[cgg] @np8[cgs] @np8[cgd] @np8[cdd]

* sweep the gate past the highest corner supply at each drain voltage
foreach vds 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 $vtop
  alter vdn $vds
  alter vdp -$vds
  dc vgn 0 0.75 0.01
  let vgs = v(gn)
  let vdcol = v(dn)
  let id_ua = i(vmn1)*1e6
  let gm_us = @nn1[gm]*1e6
  let gm_id = @nn1[gm]/i(vmn1)
  let gds_us = @nn1[gds]*1e6
  let cgg_ff = @nn1[cgg]*1e15
  let cgs_ff = @nn1[cgs]*1e15
  let cgd_ff = @nn1[cgd]*1e15
  let cdd_ff = @nn1[cdd]*1e15
  wrdata nmos_lvt_1.dat vdcol vgs id_ua gm_us gm_id gds_us cgg_ff cgs_ff cgd_ff cdd_ff
  let id_ua = i(vmn8)*1e6/8
  let gm_us = @nn8[gm]*1e6/8
  let gm_id = @nn8[gm]/i(vmn8)
  let gds_us = @nn8[gds]*1e6/8
  let cgg_ff = @nn8[cgg]*1e15/8
  let cgs_ff = @nn8[cgs]*1e15/8
  let cgd_ff = @nn8[cgd]*1e15/8
  let cdd_ff = @nn8[cdd]*1e15/8
  wrdata nmos_lvt_8.dat vdcol vgs id_ua gm_us gm_id gds_us cgg_ff cgs_ff cgd_ff cdd_ff
  dc vgp 0 -0.75 -0.01
  let vgs = -v(gp)
  let vdcol = -v(dp)
  let id_ua = -i(vmp1)*1e6
  let gm_us = @np1[gm]*1e6
  let gm_id = -@np1[gm]/i(vmp1)
  let gds_us = @np1[gds]*1e6
  let cgg_ff = @np1[cgg]*1e15
  let cgs_ff = @np1[cgs]*1e15
  let cgd_ff = @np1[cgd]*1e15
  let cdd_ff = @np1[cdd]*1e15
  wrdata pmos_lvt_1.dat vdcol vgs id_ua gm_us gm_id gds_us cgg_ff cgs_ff cgd_ff cdd_ff
  let id_ua = -i(vmp8)*1e6/8
  let gm_us = @np8[gm]*1e6/8
  let gm_id = -@np8[gm]/i(vmp8)
  let gds_us = @np8[gds]*1e6/8
  let cgg_ff = @np8[cgg]*1e15/8
  let cgs_ff = @np8[cgs]*1e15/8
  let cgd_ff = @np8[cgd]*1e15/8
  let cdd_ff = @np8[cdd]*1e15/8
  wrdata pmos_lvt_8.dat vdcol vgs id_ua gm_us gm_id gds_us cgg_ff cgs_ff cgd_ff cdd_ff
end

* sweep the drain with the gate at the rail
alter vgn $vtop
alter vgp -$vtop
dc vdn 0.005 0.35 0.005
let vds = v(dn)
let ron1 = v(dn)/i(vmn1)
let rds1 = 1/@nn1[gds]
let ron8 = 8*v(dn)/i(vmn8)
let rds8 = 8/@nn8[gds]
wrdata nmos_lvt_ron.dat vds ron1 rds1 ron8 rds8
dc vdp -0.005 -0.35 -0.005
let vds = -v(dp)
let ron1 = v(dp)/i(vmp1)
let rds1 = 1/@np1[gds]
let ron8 = 8*v(dp)/i(vmp8)
let rds8 = 8/@np8[gds]
wrdata pmos_lvt_ron.dat vds ron1 rds1 ron8 rds8
.endc
.end
