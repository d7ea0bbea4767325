* Model tables, mux4 edges replayed into the driver, channel and far pad
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tx_lane.sp
.include @ROOT@/channel/channel3.sp
.include @STIMULUS@

Vdd vdd 0 {vdd}

* channel, victim in the middle
Xchannel na_near na_far tx_pin rx_pin nb_near nb_far 0 channel3

* far pad, termination and the six slicer inputs
Xrx_pad slicer_in rx_pin 0 pad
Xrx_term slicer_in 0 termination
Cslicers slicer_in 0 {6*2.56f*cap_scale}

* quiet neighbours, 50 ohm and a pad at both ends
Rna_source na_core 0 50
Xna_near_pad na_core na_near 0 pad
Xna_far_pad na_far_core na_far 0 pad
Xna_term na_far_core 0 termination
Rnb_source nb_core 0 50
Xnb_near_pad nb_core nb_near 0 pad
Xnb_far_pad nb_far_core nb_far 0 pad
Xnb_term nb_far_core 0 termination

* A largest step of 3 ps, as in the lane bench, moved the MSB rise by at most 0.34 mV against 2 ps
* at tt for 30 % less time.
.options klu
.tran 1p @STOP@ 0 3p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata @OUT@ v(@PROBE@) v(slicer_in)
quit
.endc
.end
