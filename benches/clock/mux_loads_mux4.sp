* Mux clock pins of one lane
* Four mux4 blocks on the four phases, with data held so that y still toggles every slot.
* The latch pass gates draw more gate charge with a low input, so two blocks hold 1010 and two 0101,
* which loads every phase alike, as random data does on average.
.subckt mux_loads ck0 ck90 ck180 ck270 vdd vss
Xmsb vdd vss vdd vss ck0 ck90 ck180 ck270 ymsb vdd vss mux4
Xmsbpost vss vdd vss vdd ck0 ck90 ck180 ck270 ymsbpost vdd vss mux4
Xlsb vdd vss vdd vss ck0 ck90 ck180 ck270 ylsb vdd vss mux4
Xlsbpost vss vdd vss vdd ck0 ck90 ck180 ck270 ylsbpost vdd vss mux4
.ends mux_loads

* The mux4 latches store their levels on nodes that have no DC path while their pass gates are off,
* and the operating point of the path decks diverges without one. 1 Gohm from every node to ground
* gives them one. It moves a stored level by less than 1 mV over the 375 ps of the longest hold.
.options rshunt=1e9
