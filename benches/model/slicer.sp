* Model tables, slicer trip points at two trim codes and two thresholds
.include @HEADER@
.include @NETLIST@

.param bottom={@BOTTOM@*vdd} top={@TOP@*vdd}

* supplies and two decisions, on the rises of clk at 30 ps and 280 ps
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 30p 20p 20p 105p 250p)
Rclk clk_source clk 100
Vhi hi 0 {vdd}
Vlo lo 0 0

* thresholds, and inputs set by the search
Vref_bottom ref_bottom 0 {bottom}
Vref_top ref_top 0 {top}
Vin_bl in_bl 0 dc 0
Vin_bh in_bh 0 dc 0
Vin_tl in_tl 0 dc 0
Vin_th in_th 0 dc 0

* trim codes @LOW@ and @HIGH@ on the decoded trim pins
Xbl in_bl ref_bottom clk @LOW_BITS@ lo q_bl qb_bl vdd 0 strongarm_slicer
Xbh in_bh ref_bottom clk @HIGH_BITS@ lo q_bh qb_bh vdd 0 strongarm_slicer
Xtl in_tl ref_top clk @LOW_BITS@ lo q_tl qb_tl vdd 0 strongarm_slicer
Xth in_th ref_top clk @HIGH_BITS@ lo q_th qb_th vdd 0 strongarm_slicer

* two retimer inputs on every output
Cq_bl q_bl 0 1.5f
Cq_bh q_bh 0 1.5f
Cq_tl q_tl 0 1.5f
Cq_th q_th 0 1.5f
Cqb_bl qb_bl 0 1.5f
Cqb_bh qb_bh 0 1.5f
Cqb_tl qb_tl 0 1.5f
Cqb_th qb_th 0 1.5f

* Start the trim gate followers at their thresholds, as the slicer bench does.
.ic v(xbl.gtrim)={bottom} v(xbh.gtrim)={bottom} v(xtl.gtrim)={top} v(xth.gtrim)={top}
.ic v(xbl.gref)={bottom} v(xbh.gref)={bottom} v(xtl.gref)={top} v(xth.gref)={top}

.control
* set up the search
* Assign the search vectors by index only. A whole-vector let after a tran lands in the tran
* plot, and the next round would read the stale copy in the constant plot.
let supply = @VDD@
let base = vector(4)
let low = vector(4)
let high = vector(4)
let base[0] = @BOTTOM@*supply
let base[1] = @BOTTOM@*supply
let base[2] = @TOP@*supply
let base[3] = @TOP@*supply
let index = 0
while index < 4
  let low[index] = base[index] - @WINDOW@
  let high[index] = base[index] + @WINDOW@
  let index = index + 1
end

* bisect every trip point at once on the second decision
* The first decision starts from zero on every node and trips several mV away from the
* steady one, so it only sets up the second. Read the latch nodes rather than q, because near
* the trip point the output latch can still hold the first decision at 400 ps.
let round = 0
while round < @ROUNDS@
  setplot const
  let index = 0
  foreach name bl bh tl th
    let middle = (low[index] + high[index])/2
    alter vin_$name dc = $&middle
    let index = index + 1
  end
  tran 2p 400p uic
  let last = length(time) - 1
  let index = 0
  foreach name bl bh tl th
    let lead = v(x{$name}.oref)[last] - v(x{$name}.oin)[last]
    if abs(lead) < 1m
      echo "slicer: no second decision for $name in round $&round"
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
  destroy all
end

* write the offsets, trip point less threshold
setplot const
let trip = (low + high)/2 - base
let window = @WINDOW@
if (vecmax(abs(trip)) > 0.999*window)
  echo "slicer: a trip point lies outside the window of @WINDOW@ V"
  quit 1
end
let vb = base[0]
let vt = base[2]
let o0 = trip[0]
let o1 = trip[1]
let o2 = trip[2]
let o3 = trip[3]
echo "threshold_v low_code low_offset_v high_code high_offset_v" > @OUT@
echo "$&vb @LOW@ $&o0 @HIGH@ $&o1" >> @OUT@
echo "$&vt @LOW@ $&o2 @HIGH@ $&o3" >> @OUT@
quit
.endc
.end
