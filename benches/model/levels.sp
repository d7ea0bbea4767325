* Model tables, static levels through the pad, channel and termination
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tx_lane.sp
.include @STIMULUS@

Vdd vdd 0 {vdd}

* The channel at DC is its series resistance, summed from channel3 by the script.
Rchannel tx_pin rx_pin @CHANNEL_R@
Xrx_pad slicer_in rx_pin 0 pad
Xrx_term slicer_in 0 termination

* Hold every code and level for one window. Each operating point alone needs gmin stepping,
* which costs ten times more than this transient.
* Gear integration, because the trapezoidal rule stopped on a time step too small at a
* predriver node of the 400 ps windows at ss_cold with doubled wires.
.options method=gear
.tran 1p @STOP@ 0 50p

.control
run
echo "weight_code pull_code level0 level1 level2 level3" > @OUT@
compose weights values @WEIGHTS@
compose pulls values @PULLS@
let window = @WINDOW@
let row = 0
let position = 0
let index = 0
let at = 0
let before = 0
let worst = 0
let levels = vector(4)
while row < length(weights)
  let position = 0
  while position < 4
    let index = 4*row + position
    let at = (index + 1)*window - 1p
    let before = at - 40p
    meas tran settled find v(slicer_in) at=$&at
    meas tran earlier find v(slicer_in) at=$&before
    let levels[position] = settled
    if abs(settled - earlier) > worst
      let worst = abs(settled - earlier)
    end
    let position = position + 1
  end

  * odd rows run from level 3 down
  let weight = weights[row]
  let pull = pulls[row]
  let l0 = levels[0]
  let l1 = levels[1]
  let l2 = levels[2]
  let l3 = levels[3]
  if row - 2*floor(row/2) > 0.5
    echo "$&weight $&pull $&l3 $&l2 $&l1 $&l0" >> @OUT@
  else
    echo "$&weight $&pull $&l0 $&l1 $&l2 $&l3" >> @OUT@
  end
  let row = row + 1
end
echo "levels_settling_v = $&worst"
quit
.endc
.end
