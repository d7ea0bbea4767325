* Lane muxes with PRBS on the MSB mux
.include @LEVEL@

* The MSB mux takes PRBS through kit buffers as the logic drives it and drives the msb pin of the
* lane's driver. The other three hold patterns that toggle y every slot, as in the clock bench's
* mux loads, so every phase sees the lane's four muxes.
.subckt mux_loads ck0 ck90 ck180 ck270 vdd vss
@SOURCES@
Xbuf0 vss vdd stim0 d0 BUFx2_ASAP7_75t_L
Xbuf1 vss vdd stim1 d1 BUFx2_ASAP7_75t_L
Xbuf2 vss vdd stim2 d2 BUFx2_ASAP7_75t_L
Xbuf3 vss vdd stim3 d3 BUFx2_ASAP7_75t_L
Xmsb d0 d1 d2 d3 ck0 ck90 ck180 ck270 msb vdd vss mux4
Xmsbpost vss vdd vss vdd ck0 ck90 ck180 ck270 ymsbpost vdd vss mux4
Xlsb vdd vss vdd vss ck0 ck90 ck180 ck270 ylsb vdd vss mux4
Xlsbpost vss vdd vss vdd ck0 ck90 ck180 ck270 ylsbpost vdd vss mux4

* driver at post code 0 and trim code 8 with the other planes held, into its pad and 50 ohm
Xdriver vss vss vss vss vss vss vss vss vss vss vss vss msb vss vss vss
+ vss vss vss vdd vss vss vss vdd pin vdd vss tx_driver_merged post=0
Xterm pin vss termination
.ends mux_loads
