* Package channel pulse response and far-end crosstalk

.include channel3.sp

* Drive the victim with a 125 ps pulse
Vthru thru_src 0 pulse(0 1 100p 20p 20p 105p 100n)
Rthru thru_src thru_near 50
Xthru quiet_a1 quiet_a2 thru_near thru_far quiet_b1 quiet_b2 0 channel3
Rthru_far thru_far 0 50
Rthru_a1 quiet_a1 0 50
Rthru_a2 quiet_a2 0 50
Rthru_b1 quiet_b1 0 50
Rthru_b2 quiet_b2 0 50

* Step neighbour a by the full driver swing
Vfexta fexta_src 0 pulse(0 0.7 200p 20p 20p 3980p 100n)
Rfexta fexta_src fexta_aggressor 50
Xfexta fexta_aggressor fexta_aggressor_far fexta_near fexta_far fexta_b1 fexta_b2 0 channel3
Rfexta_aggressor_far fexta_aggressor_far 0 50
Rfexta_near fexta_near 0 50
Rfexta_far fexta_far 0 50
Rfexta_b1 fexta_b1 0 50
Rfexta_b2 fexta_b2 0 50

* Step neighbour b by the full driver swing
Vfextb fextb_src 0 pulse(0 0.7 200p 20p 20p 3980p 100n)
Rfextb fextb_src fextb_aggressor 50
Xfextb fextb_a1 fextb_a2 fextb_near fextb_far fextb_aggressor fextb_aggressor_far 0 channel3
Rfextb_aggressor_far fextb_aggressor_far 0 50
Rfextb_near fextb_near 0 50
Rfextb_far fextb_far 0 50
Rfextb_a1 fextb_a1 0 50
Rfextb_a2 fextb_a2 0 50

.control
set wr_singlescale
set wr_vecnames
* Step 1 ps, as in the lane bench
tran 1p 8.2n 0 1p
wrdata channel_tran.txt v(thru_far) v(fexta_far) v(fexta_aggressor_far) v(fextb_far) v(fextb_aggressor_far)
.endc

.end
