#!/bin/bash
# Lane bench
set -uo pipefail

root=$(pwd)
source "$root/benches/common.sh"
bin=$root/${BUILD:-build}/bin
here=$root/benches/lane

fail() {
  echo "lane: $*" >&2
  exit 1
}

# check the sign-off environment
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP \
  SIGNOFF_RES_SCALE SIGNOFF_CAP_SCALE SIGNOFF_WIRE_SCALE; do
  [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" circuits/clock_tree.sp circuits/tx_lane.sp \
  circuits/rx_lane.sp circuits/lane.sp channel/channel3.sp; do
  [ -f "$file" ] || fail "$file is missing"
done
for tool in lane_stimulus lane_compare lane_eye lane_energy; do
  [ -x "$bin/$tool" ] || fail "$bin/$tool is not built (make tools)"
done
dir=$SIGNOFF_DIR
mkdir -p "$dir" || fail "cannot make $dir"
header=$(cd "$(dirname "$SIGNOFF_HEADER")" && pwd)/$(basename "$SIGNOFF_HEADER")
netlist=$(cd "$(dirname "$SIGNOFF_NETLIST")" && pwd)/$(basename "$SIGNOFF_NETLIST")
echo "lane: corner $SIGNOFF_CORNER, vdd $SIGNOFF_VDD V, $SIGNOFF_TEMP C, wire scale $SIGNOFF_WIRE_SCALE" >&2

# load the codes
codes=${LANE_CODES:-$here/codes.sh}
source "$codes" || fail "cannot read $codes"

# 32 words of 500 ps by default, the first 8 ns left for the clocks and the AC-coupled paths to settle.
# Sign-off runs 32 words so that a corner fits in CI. LANE_WORDS=82 compares at least 254 symbols
# and takes about 50 to 70 CPU-minutes a corner (make lane-long).
# The first word changes at the rise of ck0 at the mux pins, in the middle of the data window.
words=${LANE_WORDS:-32}
change=600e-12
settle=8e-9
stop=$(awk -v c=$change -v w=$words 'BEGIN { printf "%.4e", c + (w - 1) * 500e-12 }')

# write the stimulus
"$bin/lane_stimulus" --out-dir "$dir" --vdd "$SIGNOFF_VDD" --words "$words" --change $change \
  --seed 127 --neighbour-seed 101 --neighbour-seed 202 --neighbour-seed 303 --neighbour-seed 404 \
  > "$dir/stimulus.out" || fail "stimulus generator failed"

# write the codes as static levels
bit() { [ $((($1 >> $2) & 1)) = 1 ] && echo "{vdd}" || echo 0; }
thresholds=("$threshold0" "$threshold1" "$threshold2")
{
  echo "* lane codes"
  for k in $(seq 1 12); do
    printf "Vpost%02d post%02d 0 %s\n" "$k" "$k" "$([ "$k" -le "$post_tap" ] && echo "{vdd}" || echo 0)"
  done
  for k in 0 1 2; do
    for b in $(seq 0 8); do
      echo "Vc${k}_$b c${k}_$b 0 $(bit "${thresholds[$k]}" "$b")"
    done
  done
  for s in $(seq 0 5); do
    for b in $(seq 0 5); do
      echo "Vtrim${s}_$b trim${s}_$b 0 $(bit "${slicer_trim[$s]}" "$b")"
    done
    echo "Vcal$s cal$s 0 0"
  done
  for b in $(seq 0 4); do
    echo "Vphase$b phase$b 0 $(bit "$rx_phase" "$b")"
  done

  # start the DAC outputs and the slicer reference gates at their thresholds
  for k in 0 1 2; do
    level="{${thresholds[$k]}*vdd/700}"
    echo ".ic v(xlane.xrx.th$k)=$level"
    for s in $((2 * k)) $((2 * k + 1)); do
      echo ".ic v(xlane.xrx.xslicer$s.gref)=$level v(xlane.xrx.xslicer$s.gtrim)=$level"
    done
  done
} > "$dir/codes.spice"
echo "lane: post tap $post_tap, thresholds ${thresholds[*]}, phase $rx_phase, trims ${slicer_trim[*]}" >&2

# fill in the deck
sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@ROOT@|$root|g" -e "s|@STOP@|$stop|" \
  "$here/lane_deck.sp" > "$dir/lane.sp"
write_spiceinit "$dir"

# run the transistor lane
echo "lane: ngspice to $stop s in $dir" >&2
rm -f "$dir/slicer.txt" "$dir/retimed.txt" "$dir/supplies.txt"
ticks=$(getconf CLK_TCK)
children_cpu() { awk '{ print $16 + $17 }' /proc/$$/stat; }
before=$(children_cpu)
(cd "$dir" && ngspice -b lane.sp > run.log 2>&1)
status=$?
cpu_seconds=$(awk -v a="$before" -v b="$(children_cpu)" -v t="$ticks" 'BEGIN { printf "%.0f", (b - a) / t }')
if [ $status -ne 0 ]; then
  tail -20 "$dir/run.log" >&2
  fail "ngspice exited with $status"
fi
pattern="^error|fatal|aborted|timestep too small|could not find"
if grep -q -i -E "$pattern" "$dir/run.log"; then
  grep -i -E "$pattern" "$dir/run.log" | head -5 >&2
  fail "errors in run.log"
fi
for table in slicer retimed supplies; do
  [ -s "$dir/$table.txt" ] || fail "ngspice wrote no $table.txt"
done
echo "lane: ngspice done in $cpu_seconds CPU seconds" >&2

# check the run reached its stop time
end=$(awk 'NR > 1 { t = $1 } END { printf "%.6e", t }' "$dir/slicer.txt")
awk -v e="$end" -v s="$stop" 'BEGIN { exit !(e >= s * 0.999) }' || fail "the run stopped at $end s, short of $stop s"

# measure symbols, eye and energy
"$bin/lane_compare" --table "$dir/retimed.txt" --sent "$dir/sent.txt" --vdd "$SIGNOFF_VDD" \
  --from $settle --window 32 > "$dir/compare.out"
compare_status=$?
"$bin/lane_eye" --table "$dir/slicer.txt" --column slicer_in --sent "$dir/sent.txt" --from $settle \
  --to "$end" --delay-min 0 --delay-max 3e-9 > "$dir/eye.out"
eye_status=$?
"$bin/lane_energy" --table "$dir/supplies.txt" --vdd "$SIGNOFF_VDD" --from $settle --to "$end" \
  --bitrate 16e9 --group tx=1 --group drv=1 --group rx=1 --group cml=0.0625 --group fwd=0.0625 \
  --group load=0 > "$dir/energy.out"
energy_status=$?

# print the figures
cat "$dir/compare.out" "$dir/eye.out" "$dir/energy.out"
echo "cpu_seconds = $cpu_seconds"
missing=0
for name in symbol_errors symbols eye_height_mv eye_width_ui energy_pj_per_bit; do
  if ! grep -q -h "^$name = " "$dir/compare.out" "$dir/eye.out" "$dir/energy.out"; then
    echo "lane: $name was not measured" >&2
    missing=1
  fi
done
if [ $compare_status != 0 ] || [ $eye_status != 0 ] || [ $energy_status != 0 ] || [ $missing != 0 ]; then
  fail "a measurement failed (compare $compare_status, eye $eye_status, energy $energy_status)"
fi
echo "lane: done" >&2
