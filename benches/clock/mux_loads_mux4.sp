* Mux clock pins of one lane
* Four mux4 blocks on the four phases, with data held so that y still toggles every slot.
.subckt mux_loads ck0 ck90 ck180 ck270 vdd vss
Xmsb vdd vss vdd vss ck0 ck90 ck180 ck270 ymsb vdd vss mux4
Xmsbpost vdd vss vdd vss ck0 ck90 ck180 ck270 ymsbpost vdd vss mux4
Xlsb vdd vss vdd vss ck0 ck90 ck180 ck270 ylsb vdd vss mux4
Xlsbpost vdd vss vdd vss ck0 ck90 ck180 ck270 ylsbpost vdd vss mux4
.ends mux_loads
