* Mux clock pins of one lane
* Four mux4 blocks on the four phases, with data held so that y still toggles every slot.
* The slot stacks draw more gate charge when they conduct, so two blocks hold 1010 and two 0101,
* which loads every phase alike, as random data does on average.
.subckt mux_loads ck0 ck90 ck180 ck270 vdd vss
Xmsb vdd vss vdd vss ck0 ck90 ck180 ck270 ymsb vdd vss mux4
Xmsbpost vss vdd vss vdd ck0 ck90 ck180 ck270 ymsbpost vdd vss mux4
Xlsb vdd vss vdd vss ck0 ck90 ck180 ck270 ylsb vdd vss mux4
Xlsbpost vss vdd vss vdd ck0 ck90 ck180 ck270 ylsbpost vdd vss mux4
.ends mux_loads
