.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop $&tsave $&tmax

* write the saved window before any measure adds its vectors to it
wrdata snapshot.txt all
let vhalf = vsupply/2

* clear the measures, a failed one keeps its old value
let r1 = -1
let f1 = -1
let r2 = -1
let f2 = -1
let cross = -1

* time two periods of the even slicer clock
meas tran r1 when v(sclk)=$&vhalf rise=1 td=$&tmeasure
meas tran f1 when v(sclk)=$&vhalf fall=1 td=$&r1
meas tran r2 when v(sclk)=$&vhalf rise=1 td=$&f1
meas tran f2 when v(sclk)=$&vhalf fall=1 td=$&r2
echo "sampling_nominal $&r1 $&f1"
echo "sampling_nominal $&r2 $&f2"

* Find the crossing of the mixing nodes that makes the second rise. The seed runs start just before it,
* so both edges they measure come from comparator decisions made with the seed's mismatch.
let from = r2 - 250p
let to = r2 - 40p
meas tran cross when v(xphase.mixp)=v(xphase.mixn) cross=last from=$&from to=$&to
echo "sampling_rise_s $&r2"
echo "sampling_fall_s $&f2"
echo "sampling_cross_s $&cross"
echo "sampling_nominal_done"
.endc
.end
