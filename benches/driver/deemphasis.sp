* Driver de-emphasis at one post code, merged driver
.include @HEADER@
.include @NETLIST@
.include @LEVEL@

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Symbols of level 0 and 3 in runs of two from -150 ps, the post tap one symbol later. The
* run starts at the operating point, which is the steady level of the symbols before 100 ps.
* The 200 Ohm sources stand in for the output stage of the mux.
Vmain main 0 PWL(0 0 100p 0 120p {vdd} 350p {vdd} 370p 0)
Vpost post 0 PWL(0 0 225p 0 245p {vdd} 475p {vdd} 495p 0)
Rmsb main msb 200
Rlsb main lsb 200
Rmsb_post post msb_post 200
Rlsb_post post lsb_post 200

* post code
Vpost01 post01_source 0 {@P01@}
Vpost02 post02_source 0 {@P02@}
Vpost03 post03_source 0 {@P03@}
Vpost04 post04_source 0 {@P04@}
Vpost05 post05_source 0 {@P05@}
Vpost06 post06_source 0 {@P06@}
Vpost07 post07_source 0 {@P07@}
Vpost08 post08_source 0 {@P08@}
Vpost09 post09_source 0 {@P09@}
Vpost10 post10_source 0 {@P10@}
Vpost11 post11_source 0 {@P11@}
Vpost12 post12_source 0 {@P12@}
Rpost01 post01_source post01 1k
Rpost02 post02_source post02 1k
Rpost03 post03_source post03 1k
Rpost04 post04_source post04 1k
Rpost05 post05_source post05 1k
Rpost06 post06_source post06 1k
Rpost07 post07_source post07 1k
Rpost08 post08_source post08 1k
Rpost09 post09_source post09 1k
Rpost10 post10_source post10 1k
Rpost11 post11_source post11 1k
Rpost12 post12_source post12 1k

* trim code 8 on both fields
Von on 0 {vdd}

* driver, pad and far-end termination
Xdriver post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12
+ msb msb_post lsb lsb_post vss vss vss on vss vss vss on pin vdd vss tx_driver_merged post=@CODE@
Xterm pin vss termination

* A 2 ps step gives the same de-emphasis as 1 ps to 0.001 dB at ff_cold, in 40 % less time.
.tran 2p 650p
.control
run
wrdata @WAVE@ v(pin)
.endc
.end
