* Transmit data lane

.subckt tx_driver post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12 msb msb_post lsb lsb_post
+ wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss

* Main slices never carry the post tap, so they share one instance.
Xmain vss msb msb_post lsb lsb_post core vdd vss driver_slice weight=1 count=36

* post tap, whole slices for codes 1 to 8
Xpost01 post01 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost02 post02 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost03 post03 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost04 post04 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost05 post05 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost06 post06 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost07 post07 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1
Xpost08 post08 msb msb_post lsb lsb_post core vdd vss driver_slice weight=1

* post tap, half slices for codes 9 to 12
Xpost09 post09 msb msb_post lsb lsb_post core vdd vss driver_slice weight=0.5
Xpost10 post10 msb msb_post lsb lsb_post core vdd vss driver_slice weight=0.5
Xpost11 post11 msb msb_post lsb lsb_post core vdd vss driver_slice weight=0.5
Xpost12 post12 msb msb_post lsb lsb_post core vdd vss driver_slice weight=0.5

* level trim, two unit-equivalents
Xtrim msb lsb wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 core vdd vss driver_trim units=2

* transmit pad
Xpad core pin vss pad

.ends tx_driver

* The lane carries no mismatch, so slices with equal codes merge. post must equal the code on the
* post pins. Below code 1 the post instance holds post01 alone, which then acts as a main slice.
* Each instance keeps the slice count of the slices it stands for, so the select stages, the
* wire loads and the load on the data pins stay those of tx_driver, and weight sets the units.
.subckt tx_driver_merged post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12 msb msb_post lsb lsb_post
+ wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss post=0
.param post_slices={max(min(post, 12), 1)}
.param post_units={max(min(post, 8), 1) + 0.5*max(min(post, 12) - 8, 0)}

* main and post slices
Xmain vss msb msb_post lsb lsb_post core vdd vss driver_slice weight={(46 - post_units)/(48 - post_slices)}
+ count={48 - post_slices}
Xpost post01 msb msb_post lsb lsb_post core vdd vss driver_slice weight={post_units/post_slices}
+ count={post_slices}

* level trim, two unit-equivalents
Xtrim msb lsb wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 core vdd vss driver_trim units=2

* transmit pad
Xpad core pin vss pad

.ends tx_driver_merged

* Forwarded clock driver. Both planes carry the clock and the post tap is off, so the 48 slices
* merge into one instance, and the trim legs at code 8 stand in it as two more units. The lane ties
* msb and lsb to one replica mux of count 2, which sees each plane as a data mux sees its own.
.subckt tx_clock_driver msb lsb pin vdd vss

Xslices vss msb vss lsb vss core vdd vss driver_slice weight=1 count=48

* transmit pad
Xpad core pin vss pad

.ends tx_clock_driver

.subckt tx_lane msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1 lsb_d2 lsb_d3 lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3
+ ck0 ck90 ck180 ck270 post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12
+ wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss

* serialisers
Xmux_msb msb_d0 msb_d1 msb_d2 msb_d3 ck0 ck90 ck180 ck270 msb vdd vss mux4
Xmux_msbp msbp_d0 msbp_d1 msbp_d2 msbp_d3 ck0 ck90 ck180 ck270 msb_post vdd vss mux4
Xmux_lsb lsb_d0 lsb_d1 lsb_d2 lsb_d3 ck0 ck90 ck180 ck270 lsb vdd vss mux4
Xmux_lsbp lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3 ck0 ck90 ck180 ck270 lsb_post vdd vss mux4

* driver and pad
Xdriver post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12 msb msb_post lsb lsb_post
+ wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss tx_driver

.ends tx_lane

* tx_lane for the lane deck, with the merged data driver. post must equal the code on the post pins.
.subckt tx_lane_merged msb_d0 msb_d1 msb_d2 msb_d3 msbp_d0 msbp_d1 msbp_d2 msbp_d3 lsb_d0 lsb_d1 lsb_d2 lsb_d3 lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3
+ ck0 ck90 ck180 ck270 post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12
+ wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss post=0

* serialisers
Xmux_msb msb_d0 msb_d1 msb_d2 msb_d3 ck0 ck90 ck180 ck270 msb vdd vss mux4
Xmux_msbp msbp_d0 msbp_d1 msbp_d2 msbp_d3 ck0 ck90 ck180 ck270 msb_post vdd vss mux4
Xmux_lsb lsb_d0 lsb_d1 lsb_d2 lsb_d3 ck0 ck90 ck180 ck270 lsb vdd vss mux4
Xmux_lsbp lsbp_d0 lsbp_d1 lsbp_d2 lsbp_d3 ck0 ck90 ck180 ck270 lsb_post vdd vss mux4

* merged driver and pad
Xdriver post01 post02 post03 post04 post05 post06 post07 post08 post09 post10 post11 post12 msb msb_post lsb lsb_post
+ wtrim0 wtrim1 wtrim2 wtrim3 ptrim0 ptrim1 ptrim2 ptrim3 pin vdd vss tx_driver_merged post={post}

.ends tx_lane_merged
