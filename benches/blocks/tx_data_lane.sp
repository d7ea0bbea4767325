* Transmit data lane testbench
.include header.spice
.include cells.spice
.include kit_cells.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clocks at 2 GHz through 100 Ohm into kit inverters, ck0 rising at 0, 500p, ...
Vck0 ck0_source 0 PULSE(0 {vdd} 0p 20p 20p 230p 500p)
Rck0 ck0_source ck0_in 100
Xck0_first vss vdd ck0_in ck0_mid INVx3_ASAP7_75t_L
Xck0_second vss vdd ck0_mid ck0 INVx8_ASAP7_75t_L
Vck90 ck90_source 0 PULSE(0 {vdd} 125p 20p 20p 230p 500p)
Rck90 ck90_source ck90_in 100
Xck90_first vss vdd ck90_in ck90_mid INVx3_ASAP7_75t_L
Xck90_second vss vdd ck90_mid ck90 INVx8_ASAP7_75t_L
Vck180 ck180_source 0 PULSE(0 {vdd} 250p 20p 20p 230p 500p)
Rck180 ck180_source ck180_in 100
Xck180_first vss vdd ck180_in ck180_mid INVx3_ASAP7_75t_L
Xck180_second vss vdd ck180_mid ck180 INVx8_ASAP7_75t_L
Vck270 ck270_source 0 PULSE(0 {vdd} 375p 20p 20p 230p 500p)
Rck270 ck270_source ck270_in 100
Xck270_first vss vdd ck270_in ck270_mid INVx3_ASAP7_75t_L
Xck270_second vss vdd ck270_mid ck270 INVx8_ASAP7_75t_L

* Data from kit buffers, one word every 500 ps launched 100 ps after the rise of ck0.
* The post planes take the nibble one slot later, with the previous word's d3 in slot 0.
* symbols: 1 0 2 0 3 3 3 3 1 0 3 0 3 3 0 3 2 1 0 2 0 0 0 0 3 1 3 0 1 3 3 1
Vmsb_d0 msb_d0_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {0*vdd})
Rmsb_d0 msb_d0_source msb_d0_in 100
Xmsb_d0 vss vdd msb_d0_in msb_d0 BUFx2_ASAP7_75t_L
Vmsbp_d0 msbp_d0_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {0*vdd} 2100p {0*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {0*vdd} 3100p {0*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {1*vdd} 4100p {1*vdd} 4120p {0*vdd} 4600p {0*vdd} 4620p {0*vdd})
Rmsbp_d0 msbp_d0_source msbp_d0_in 100
Xmsbp_d0 vss vdd msbp_d0_in msbp_d0 BUFx2_ASAP7_75t_L
Vmsb_d1 msb_d1_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {0*vdd} 4600p {0*vdd} 4620p {1*vdd})
Rmsb_d1 msb_d1_source msb_d1_in 100
Xmsb_d1 vss vdd msb_d1_in msb_d1 BUFx2_ASAP7_75t_L
Vmsbp_d1 msbp_d1_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {0*vdd})
Rmsbp_d1 msbp_d1_source msbp_d1_in 100
Xmsbp_d1 vss vdd msbp_d1_in msbp_d1 BUFx2_ASAP7_75t_L
Vmsb_d2 msb_d2_source 0 PWL(0 {1*vdd} 1100p {1*vdd} 1120p {1*vdd} 1600p {1*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {0*vdd} 3100p {0*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rmsb_d2 msb_d2_source msb_d2_in 100
Xmsb_d2 vss vdd msb_d2_in msb_d2 BUFx2_ASAP7_75t_L
Vmsbp_d2 msbp_d2_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {0*vdd} 4600p {0*vdd} 4620p {1*vdd})
Rmsbp_d2 msbp_d2_source msbp_d2_in 100
Xmsbp_d2 vss vdd msbp_d2_in msbp_d2 BUFx2_ASAP7_75t_L
Vmsb_d3 msb_d3_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {0*vdd} 4600p {0*vdd} 4620p {0*vdd})
Rmsb_d3 msb_d3_source msb_d3_in 100
Xmsb_d3 vss vdd msb_d3_in msb_d3 BUFx2_ASAP7_75t_L
Vmsbp_d3 msbp_d3_source 0 PWL(0 {1*vdd} 1100p {1*vdd} 1120p {1*vdd} 1600p {1*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {0*vdd} 3100p {0*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rmsbp_d3 msbp_d3_source msbp_d3_in 100
Xmsbp_d3 vss vdd msbp_d3_in msbp_d3 BUFx2_ASAP7_75t_L
Vlsb_d0 lsb_d0_source 0 PWL(0 {1*vdd} 1100p {1*vdd} 1120p {1*vdd} 1600p {1*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rlsb_d0 lsb_d0_source lsb_d0_in 100
Xlsb_d0 vss vdd lsb_d0_in lsb_d0 BUFx2_ASAP7_75t_L
Vlsbp_d0 lsbp_d0_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {0*vdd} 2100p {0*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {0*vdd} 3100p {0*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {0*vdd} 4600p {0*vdd} 4620p {0*vdd})
Rlsbp_d0 lsbp_d0_source lsbp_d0_in 100
Xlsbp_d0 vss vdd lsbp_d0_in lsbp_d0 BUFx2_ASAP7_75t_L
Vlsb_d1 lsb_d1_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rlsb_d1 lsb_d1_source lsb_d1_in 100
Xlsb_d1 vss vdd lsb_d1_in lsb_d1 BUFx2_ASAP7_75t_L
Vlsbp_d1 lsbp_d1_source 0 PWL(0 {1*vdd} 1100p {1*vdd} 1120p {1*vdd} 1600p {1*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rlsbp_d1 lsbp_d1_source lsbp_d1_in 100
Xlsbp_d1 vss vdd lsbp_d1_in lsbp_d1 BUFx2_ASAP7_75t_L
Vlsb_d2 lsb_d2_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {0*vdd} 3100p {0*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rlsb_d2 lsb_d2_source lsb_d2_in 100
Xlsb_d2 vss vdd lsb_d2_in lsb_d2 BUFx2_ASAP7_75t_L
Vlsbp_d2 lsbp_d2_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {1*vdd} 3600p {1*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rlsbp_d2 lsbp_d2_source lsbp_d2_in 100
Xlsbp_d2 vss vdd lsbp_d2_in lsbp_d2 BUFx2_ASAP7_75t_L
Vlsb_d3 lsb_d3_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {0*vdd} 2600p {0*vdd} 2620p {1*vdd} 3100p {1*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {0*vdd} 4600p {0*vdd} 4620p {1*vdd})
Rlsb_d3 lsb_d3_source lsb_d3_in 100
Xlsb_d3 vss vdd lsb_d3_in lsb_d3 BUFx2_ASAP7_75t_L
Vlsbp_d3 lsbp_d3_source 0 PWL(0 {0*vdd} 1100p {0*vdd} 1120p {0*vdd} 1600p {0*vdd} 1620p {1*vdd} 2100p {1*vdd} 2120p {1*vdd} 2600p {1*vdd} 2620p {0*vdd} 3100p {0*vdd} 3120p {0*vdd} 3600p {0*vdd} 3620p {0*vdd} 4100p {0*vdd} 4120p {1*vdd} 4600p {1*vdd} 4620p {1*vdd})
Rlsbp_d3 lsbp_d3_source lsbp_d3_in 100
Xlsbp_d3 vss vdd lsbp_d3_in lsbp_d3 BUFx2_ASAP7_75t_L

* post code 4
Vpost01 post01_source 0 {vdd}
Rpost01 post01_source post01 1k
Vpost02 post02_source 0 {vdd}
Rpost02 post02_source post02 1k
Vpost03 post03_source 0 {vdd}
Rpost03 post03_source post03 1k
Vpost04 post04_source 0 {vdd}
Rpost04 post04_source post04 1k
Vpost05 post05_source 0 {0}
Rpost05 post05_source post05 1k
Vpost06 post06_source 0 {0}
Rpost06 post06_source post06 1k
Vpost07 post07_source 0 {0}
Rpost07 post07_source post07 1k
Vpost08 post08_source 0 {0}
Rpost08 post08_source post08 1k
Vpost09 post09_source 0 {0}
Rpost09 post09_source post09 1k
Vpost10 post10_source 0 {0}
Rpost10 post10_source post10 1k
Vpost11 post11_source 0 {0}
Rpost11 post11_source post11 1k
Vpost12 post12_source 0 {0}
Rpost12 post12_source post12 1k

* lane into the far-end termination
Xlane msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1 lsb_d2 lsb_d3 lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3
+ ck0 ck90 ck180 ck270 post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12 pin vdd vss tx_lane
Xterm pin vss termination

* The kit buffers hold a low output only with many tiny steps at the default abstol.
.options abstol=1e-11
.tran 1p 5500p
.control
run
wrdata tx_lane_pin.txt v(pin) v(xlane.msb) v(xlane.lsb) v(xlane.msb_post) v(xlane.lsb_post)
* sample every symbol 156 ps after its slot opens
meas tran symbol00 find v(pin) at=1656.0p
meas tran symbol01 find v(pin) at=1781.0p
meas tran symbol02 find v(pin) at=1906.0p
meas tran symbol03 find v(pin) at=2031.0p
meas tran symbol04 find v(pin) at=2156.0p
meas tran symbol05 find v(pin) at=2281.0p
meas tran symbol06 find v(pin) at=2406.0p
meas tran symbol07 find v(pin) at=2531.0p
meas tran symbol08 find v(pin) at=2656.0p
meas tran symbol09 find v(pin) at=2781.0p
meas tran symbol10 find v(pin) at=2906.0p
meas tran symbol11 find v(pin) at=3031.0p
meas tran symbol12 find v(pin) at=3156.0p
meas tran symbol13 find v(pin) at=3281.0p
meas tran symbol14 find v(pin) at=3406.0p
meas tran symbol15 find v(pin) at=3531.0p
meas tran symbol16 find v(pin) at=3656.0p
meas tran symbol17 find v(pin) at=3781.0p
meas tran symbol18 find v(pin) at=3906.0p
meas tran symbol19 find v(pin) at=4031.0p
meas tran symbol20 find v(pin) at=4156.0p
meas tran symbol21 find v(pin) at=4281.0p
meas tran symbol22 find v(pin) at=4406.0p
meas tran symbol23 find v(pin) at=4531.0p
meas tran symbol24 find v(pin) at=4656.0p
meas tran symbol25 find v(pin) at=4781.0p
meas tran symbol26 find v(pin) at=4906.0p
meas tran symbol27 find v(pin) at=5031.0p
meas tran symbol28 find v(pin) at=5156.0p
meas tran symbol29 find v(pin) at=5281.0p
meas tran symbol30 find v(pin) at=5406.0p
meas tran supply avg i(vdd) from=1n to=5500p
.endc
.end
