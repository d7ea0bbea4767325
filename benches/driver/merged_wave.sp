* Merged drivers against tx_driver, de-emphasis pattern at post code 4
.include @HEADER@
.include @NETLIST@
.include @LEVEL@

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* the pattern of the de-emphasis deck, symbols of level 0 and 3 in runs of two
Vmain main 0 PWL(0 0 100p 0 120p {vdd} 350p {vdd} 370p 0)
Vpost post 0 PWL(0 0 225p 0 245p {vdd} 475p {vdd} 495p 0)
Rmsb main msb 200
Rlsb main lsb 200
Rmsb_post post msb_post 200
Rlsb_post post lsb_post 200
Rclock main clock 200
Von on 0 {vdd}

* data drivers, trim code 8 on both fields
Xfull on on on on vss vss vss vss vss vss vss vss msb msb_post lsb lsb_post
+ vss vss vss on vss vss vss on full_pin vdd vss tx_driver
Xmerged on on on on vss vss vss vss vss vss vss vss msb msb_post lsb lsb_post
+ vss vss vss on vss vss vss on merged_pin vdd vss tx_driver_merged post=4

* forwarded clock drivers, the clock on both planes and the post tap off
Xclock_full vss vss vss vss vss vss vss vss vss vss vss vss clock vss clock vss
+ vss vss vss on vss vss vss on clock_full_pin vdd vss tx_driver
Xclock_merged clock clock clock_merged_pin vdd vss tx_clock_driver

* far-end pads and terminations
Xfull_pad full full_pin vss pad
Xfull_term full vss termination
Xmerged_pad merged merged_pin vss pad
Xmerged_term merged vss termination
Xclock_full_pad clock_full clock_full_pin vss pad
Xclock_full_term clock_full vss termination
Xclock_merged_pad clock_merged clock_merged_pin vss pad
Xclock_merged_term clock_merged vss termination

.tran 2p 650p
.control
run
set wr_singlescale
wrdata merged_wave.txt v(full) v(merged) v(clock_full) v(clock_merged)
.endc
.end
