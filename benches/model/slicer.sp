* Model tables, slicer trip points at two trim codes and two thresholds
.include @HEADER@
.include @NETLIST@

.param bottom={@BOTTOM@*vdd} top={@TOP@*vdd}
.param in_bl=0 in_bh=0 in_tl=0 in_th=0

* supplies and one decision on the rise of clk at 100 ps
Vdd vdd 0 {vdd}
Vclk clk_source 0 PWL(0 0 90p 0 110p {vdd})
Rclk clk_source clk 100
Vhi hi 0 {vdd}
Vlo lo 0 0

* thresholds, and inputs offset from them by the search
Vref_bottom ref_bottom 0 {bottom}
Vref_top ref_top 0 {top}
Vin_bl in_bl 0 {bottom + in_bl}
Vin_bh in_bh 0 {bottom + in_bh}
Vin_tl in_tl 0 {top + in_tl}
Vin_th in_th 0 {top + in_th}

* trim codes @LOW@ and @HIGH@, trim0 first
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

* Start the trim gate followers at their thresholds, as the slicer benches do.
.ic v(xbl.gtrim)={bottom} v(xbh.gtrim)={bottom} v(xtl.gtrim)={top} v(xth.gtrim)={top}
.ic v(xbl.gref)={bottom} v(xbh.gref)={bottom} v(xtl.gref)={top} v(xth.gref)={top}

.control
* bisect every slicer's trip point within the window at once
let low = vector(4)*0 - @WINDOW@
let high = vector(4)*0 + @WINDOW@
let middle = vector(4)*0
let decided = vector(4)*0
let spread = vector(4)*0
let last = 0
let round = 0
while round < @ROUNDS@
  let middle = (low + high)/2
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  alterparam in_bl = $&m0
  alterparam in_bh = $&m1
  alterparam in_tl = $&m2
  alterparam in_th = $&m3
  reset
  tran 2p 240p uic
  let last = length(time) - 1
  let decided[0] = v(q_bl)[last] > v(qb_bl)[last]
  let decided[1] = v(q_bh)[last] > v(qb_bh)[last]
  let decided[2] = v(q_tl)[last] > v(qb_tl)[last]
  let decided[3] = v(q_th)[last] > v(qb_th)[last]
  let spread[0] = abs(v(q_bl)[last] - v(qb_bl)[last])
  let spread[1] = abs(v(q_bh)[last] - v(qb_bh)[last])
  let spread[2] = abs(v(q_tl)[last] - v(qb_tl)[last])
  let spread[3] = abs(v(q_th)[last] - v(qb_th)[last])
  if vecmin(spread) < 0.5*@VDD@
    echo "slicer: a decision was not complete at 240 ps in round $&round"
    quit 1
  end
  let high = decided*middle + (1 - decided)*high
  let low = decided*low + (1 - decided)*middle
  let round = round + 1
end

* a trip point at the window's edge lies outside it
if (vecmax(high) > 0.999*@WINDOW@) | (vecmin(low) < -0.999*@WINDOW@)
  echo "slicer: a trip point lies outside the window of @WINDOW@ V"
  quit 1
end

* offsets are trip point minus threshold
let trip = (low + high)/2
let vb = @BOTTOM@*@VDD@
let vt = @TOP@*@VDD@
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
