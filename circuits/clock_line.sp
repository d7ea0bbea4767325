* clock_line
.subckt clock_line near far t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 vss length=1
* 32 pi sections over the whole length, two per tap segment. This keeps at least 10 sections a mm for lines up to 3.2 mm.
.param rsection={150*length/32} csection={180f*length/32}

* series resistance
R01 near s01 {rsection*res_scale}
R02 s01 t01 {rsection*res_scale}
R03 t01 s03 {rsection*res_scale}
R04 s03 t02 {rsection*res_scale}
R05 t02 s05 {rsection*res_scale}
R06 s05 t03 {rsection*res_scale}
R07 t03 s07 {rsection*res_scale}
R08 s07 t04 {rsection*res_scale}
R09 t04 s09 {rsection*res_scale}
R10 s09 t05 {rsection*res_scale}
R11 t05 s11 {rsection*res_scale}
R12 s11 t06 {rsection*res_scale}
R13 t06 s13 {rsection*res_scale}
R14 s13 t07 {rsection*res_scale}
R15 t07 s15 {rsection*res_scale}
R16 s15 t08 {rsection*res_scale}
R17 t08 s17 {rsection*res_scale}
R18 s17 t09 {rsection*res_scale}
R19 t09 s19 {rsection*res_scale}
R20 s19 t10 {rsection*res_scale}
R21 t10 s21 {rsection*res_scale}
R22 s21 t11 {rsection*res_scale}
R23 t11 s23 {rsection*res_scale}
R24 s23 t12 {rsection*res_scale}
R25 t12 s25 {rsection*res_scale}
R26 s25 t13 {rsection*res_scale}
R27 t13 s27 {rsection*res_scale}
R28 s27 t14 {rsection*res_scale}
R29 t14 s29 {rsection*res_scale}
R30 s29 t15 {rsection*res_scale}
R31 t15 s31 {rsection*res_scale}
R32 s31 far {rsection*res_scale}

* shunt capacitance
C_near near vss {csection/2*cap_scale}
C_s01 s01 vss {csection*cap_scale}
C_t01 t01 vss {csection*cap_scale}
C_s03 s03 vss {csection*cap_scale}
C_t02 t02 vss {csection*cap_scale}
C_s05 s05 vss {csection*cap_scale}
C_t03 t03 vss {csection*cap_scale}
C_s07 s07 vss {csection*cap_scale}
C_t04 t04 vss {csection*cap_scale}
C_s09 s09 vss {csection*cap_scale}
C_t05 t05 vss {csection*cap_scale}
C_s11 s11 vss {csection*cap_scale}
C_t06 t06 vss {csection*cap_scale}
C_s13 s13 vss {csection*cap_scale}
C_t07 t07 vss {csection*cap_scale}
C_s15 s15 vss {csection*cap_scale}
C_t08 t08 vss {csection*cap_scale}
C_s17 s17 vss {csection*cap_scale}
C_t09 t09 vss {csection*cap_scale}
C_s19 s19 vss {csection*cap_scale}
C_t10 t10 vss {csection*cap_scale}
C_s21 s21 vss {csection*cap_scale}
C_t11 t11 vss {csection*cap_scale}
C_s23 s23 vss {csection*cap_scale}
C_t12 t12 vss {csection*cap_scale}
C_s25 s25 vss {csection*cap_scale}
C_t13 t13 vss {csection*cap_scale}
C_s27 s27 vss {csection*cap_scale}
C_t14 t14 vss {csection*cap_scale}
C_s29 s29 vss {csection*cap_scale}
C_t15 t15 vss {csection*cap_scale}
C_s31 s31 vss {csection*cap_scale}
C_far far vss {csection/2*cap_scale}

* wire loads
Cw_s01 s01 vss {0.15f*wire_scale*cap_scale}
Cw_t01 t01 vss {0.15f*wire_scale*cap_scale}
Cw_s03 s03 vss {0.15f*wire_scale*cap_scale}
Cw_t02 t02 vss {0.15f*wire_scale*cap_scale}
Cw_s05 s05 vss {0.15f*wire_scale*cap_scale}
Cw_t03 t03 vss {0.15f*wire_scale*cap_scale}
Cw_s07 s07 vss {0.15f*wire_scale*cap_scale}
Cw_t04 t04 vss {0.15f*wire_scale*cap_scale}
Cw_s09 s09 vss {0.15f*wire_scale*cap_scale}
Cw_t05 t05 vss {0.15f*wire_scale*cap_scale}
Cw_s11 s11 vss {0.15f*wire_scale*cap_scale}
Cw_t06 t06 vss {0.15f*wire_scale*cap_scale}
Cw_s13 s13 vss {0.15f*wire_scale*cap_scale}
Cw_t07 t07 vss {0.15f*wire_scale*cap_scale}
Cw_s15 s15 vss {0.15f*wire_scale*cap_scale}
Cw_t08 t08 vss {0.15f*wire_scale*cap_scale}
Cw_s17 s17 vss {0.15f*wire_scale*cap_scale}
Cw_t09 t09 vss {0.15f*wire_scale*cap_scale}
Cw_s19 s19 vss {0.15f*wire_scale*cap_scale}
Cw_t10 t10 vss {0.15f*wire_scale*cap_scale}
Cw_s21 s21 vss {0.15f*wire_scale*cap_scale}
Cw_t11 t11 vss {0.15f*wire_scale*cap_scale}
Cw_s23 s23 vss {0.15f*wire_scale*cap_scale}
Cw_t12 t12 vss {0.15f*wire_scale*cap_scale}
Cw_s25 s25 vss {0.15f*wire_scale*cap_scale}
Cw_t13 t13 vss {0.15f*wire_scale*cap_scale}
Cw_s27 s27 vss {0.15f*wire_scale*cap_scale}
Cw_t14 t14 vss {0.15f*wire_scale*cap_scale}
Cw_s29 s29 vss {0.15f*wire_scale*cap_scale}
Cw_t15 t15 vss {0.15f*wire_scale*cap_scale}
Cw_s31 s31 vss {0.15f*wire_scale*cap_scale}
Cw_far far vss {0.15f*wire_scale*cap_scale}
.ends clock_line
