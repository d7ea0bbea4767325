* Slicer trip points against trim code
.include @HEADER@
.include @NETLIST@

* supplies and two decisions, on the rises of clk at 30 ps and 280 ps
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 30p 20p 20p 105p 250p)
Rclk clk_source clk 100
Vhi hi 0 {vdd}
Vlo lo 0 0
Vbottom bottom 0 {0.0833*vdd}
Vtop top 0 {0.4167*vdd}

* one slicer a threshold and code, each with its own input
@SLICERS@

.control
* Assign the search vectors by index only. A whole-vector let after a tran lands in the tran
* plot, and the next round would read the stale copy in the constant plot.
let count = @COUNT@
let low = vector(count)
let high = vector(count)
let base = vector(count)
let supply = @VDD@
let index = 0
foreach threshold @FRACTIONS@
  let base[index] = $threshold*supply
  let index = index + 1
end
let index = 0
foreach window @WINDOWS@
  let low[index] = base[index] - $window
  let high[index] = base[index] + $window
  let index = index + 1
end
let edge_low = low - base
let edge_high = high - base

* bisect every trip point at once on the second decision
* The first decision starts from zero on every node and trips several mV away from the
* steady one, so it only sets up the second.
let round = 0
while round < @ROUNDS@
  setplot const
  let index = 0
  foreach name @NAMES@
    let middle = (low[index] + high[index])/2
    alter vin_$name dc = $&middle
    let index = index + 1
  end
  tran 2p 400p uic
  let last = length(time) - 1
  let index = 0
  foreach name @NAMES@
    let lead = v(x{$name}.oref)[last] - v(x{$name}.oin)[last]
    if abs(lead) < 1m
      echo "slicer: no decision for $name in round $&round"
      quit 1
    end
    let middle = (low[index] + high[index])/2
    if lead > 0
      let high[index] = middle
    else
      let low[index] = middle
    end
    let index = index + 1
  end
  let round = round + 1
  let bracket = (high[0] - low[0])*1000
  echo "slicer: round $&round of @ROUNDS@, first bracket $&bracket mV"
  destroy all
end

* write each bracket and its window as offsets from the threshold in mV
setplot const
echo "threshold code low_mv high_mv edge_low_mv edge_high_mv" > @OUT@
let index = 0
foreach name @NAMES@
  let below = (low[index] - base[index])*1000
  let above = (high[index] - base[index])*1000
  let start = edge_low[index]*1000
  let stop = edge_high[index]*1000
  echo "$name $&below $&above $&start $&stop" >> @OUT@
  let index = index + 1
end
quit
.endc
.end
