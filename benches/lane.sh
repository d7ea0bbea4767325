#!/bin/bash
# Lane bench
set -uo pipefail

root=$(pwd)
source "$root/benches/common.sh"
source "$root/benches/slicer/pins.sh"
refuse_settings lane
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
bin=$build/bin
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
  circuits/rx_lane.sp circuits/lane.sp channel/channel3.sp tools/lane/transistors.awk; do
  [ -f "$file" ] || fail "$file is missing"
done
for tool in lane_stimulus lane_compare lane_eye lane_energy lane_alternation lane_agreement gorva_model; do
  [ -x "$bin/$tool" ] || fail "$bin/$tool is not built (make tools)"
done
dir=$SIGNOFF_DIR
mkdir -p "$dir" || fail "cannot make $dir"
header=$(cd "$(dirname "$SIGNOFF_HEADER")" && pwd)/$(basename "$SIGNOFF_HEADER")
netlist=$(cd "$(dirname "$SIGNOFF_NETLIST")" && pwd)/$(basename "$SIGNOFF_NETLIST")
echo "lane: corner $SIGNOFF_CORNER, vdd $SIGNOFF_VDD V, $SIGNOFF_TEMP C, wire scale $SIGNOFF_WIRE_SCALE" >&2

# make the block runs of this corner for the model
echo "lane: block runs for the model" >&2
RX_DELAY_STRIDE=4 bash "$root/benches/model_tables.sh" "$dir/tables" > "$dir/tables.out" 2> "$dir/tables.log" ||
  { tail -5 "$dir/tables.log" >&2; fail "the block runs for the model failed"; }

# train 16 lanes on the model and take the codes of lane 0, which has no slicer offset like the deck
echo "lane: training on the model" >&2
"$bin/gorva_model" --tables "$dir/tables" --lanes 16 --symbols 20000 --seed 1 --nominal-lane0 \
  --write-codes "$dir/codes.sh" > "$dir/model.out" 2> "$dir/model.log" ||
  { tail -5 "$dir/model.log" >&2; fail "training on the model failed"; }
grep -q "^trained_lanes = 16$" "$dir/model.out" || fail "the model trained fewer than 16 lanes"
codes=$dir/codes.sh
source "$codes" || fail "cannot read $codes"
for name in rx_phase rx_duty post_tap level_trim threshold0 threshold1 threshold2; do
  [[ ${!name:-} =~ ^[0-9]+$ ]] || fail "$codes gives no $name"
done

# Every measurement starts at the settle time. With the interpolator's mixing nodes held by its reset
# for the first nanosecond, the slicer clock is within 1 ps of its final phase from 2.0 ns at tt and
# from 2.7 ns at ss_hot with doubled wires, and within 1.2 ps there at 2.5 ns.
settle=2.5e-9

# Run 65 words of 500 ps past the settle time (70 words at 2.5 ns), which compares 256 or 257
# symbols, at least the 254 asked for, and covers the latency (67 words compared 264 or 265 for 3 %
# more CPU time). The first word changes at the rise of ck0 at the mux pins, in the middle of the
# data window.
words=${LANE_WORDS:-$(awk -v s=$settle 'BEGIN { printf "%d", int(s / 500e-12 + 0.5) + 65 }')}
change=600e-12
stop=$(awk -v c=$change -v w=$words 'BEGIN { printf "%.4e", c + (w - 1) * 500e-12 }')

# write the stimulus
"$bin/lane_stimulus" --out-dir "$dir" --vdd "$SIGNOFF_VDD" --words "$words" --change $change \
  --nibble-edge 11e-12 --seed 127 --neighbour-seed 101 --neighbour-seed 202 --neighbour-seed 303 \
  --neighbour-seed 404 \
  > "$dir/stimulus.out" || fail "stimulus generator failed"

# find the receive amplifier's self-bias, where its AC-coupled nodes start
sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" "$here/rx_bias.sp" > "$dir/rx_bias.sp"
write_spiceinit "$dir"
(cd "$dir" && ngspice -b rx_bias.sp > rx_bias.log 2>&1) || fail "the receive bias point failed"
rx_trip=$(awk '$1 == "rx_trip_v" && $2 == "=" { print $3 }' "$dir/rx_bias.log")
rx_vm=$(awk '$1 == "rx_vm_v" && $2 == "=" { print $3 }' "$dir/rx_bias.log")
for value in "$rx_trip" "$rx_vm"; do
  [[ $value =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "no receive bias point in rx_bias.log"
done
echo "lane: receive amplifier trip $rx_trip V, RC-CR bias $rx_vm V" >&2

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
    read -r -a trim_nets <<< "$(slicer_trim_nets "$s")"
    read -r -a trim_levels <<< "$(slicer_trim_levels "${slicer_trim[$s]}" "{vdd}" 0)"
    for i in "${!trim_nets[@]}"; do
      echo "V${trim_nets[$i]} ${trim_nets[$i]} 0 ${trim_levels[$i]}"
    done
    echo "Vcal$s cal$s 0 0"
  done
  for b in $(seq 0 6); do
    echo "Vphase$b phase$b 0 $(bit "$rx_phase" "$b")"
  done
  for b in 0 1 2 3; do
    echo "Vduty$b duty$b 0 $(bit "$rx_duty" "$b")"
  done

  # hold the interpolator's mixing nodes in reset for the first nanosecond, as the logic does
  echo "Vrx_phase_rst rx_phase_rst 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)"
  for b in 0 1 2 3; do
    echo "Vwtrim$b wtrim$b 0 $(bit $((level_trim & 15)) "$b")"
    echo "Vptrim$b ptrim$b 0 $(bit $((level_trim >> 4)) "$b")"
  done

  # start the DAC outputs, its switches and the slicer reference gates at their thresholds
  for k in 0 1 2; do
    for b in $(seq 0 8); do
      if [ $(((${thresholds[$k]} >> b) & 1)) = 1 ]; then
        echo ".ic v(xlane.xrx.xdac.xout$k.xbit$b.cb)=0 v(xlane.xrx.xdac.xout$k.arm$b)={vdd}"
      else
        echo ".ic v(xlane.xrx.xdac.xout$k.xbit$b.cb)={vdd} v(xlane.xrx.xdac.xout$k.arm$b)=0"
      fi
    done
    level="{${thresholds[$k]}*vdd/700}"
    echo ".ic v(xlane.xrx.th$k)=$level"
    for s in $((2 * k)) $((2 * k + 1)); do
      echo ".ic v(xlane.xrx.xslicer$s.gref)=$level v(xlane.xrx.xslicer$s.gtrim)=$level"
    done
  done

  # start the receive amplifier and the RC-CR bias at their operating point
  echo ".ic v(xlane.fwd_amp)=$rx_trip v(xlane.xfwd_amp.g)=$rx_trip v(xlane.xfwd_amp.a)=$rx_trip"
  echo ".ic v(xlane.xfwd_quad.vm)=$rx_vm"
} > "$dir/codes.spice"
echo "lane: post tap $post_tap, thresholds ${thresholds[*]}, phase $rx_phase, duty $rx_duty, trims ${slicer_trim[*]}" >&2

# fill in the deck
sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@ROOT@|$root|g" -e "s|@STOP@|$stop|" \
  -e "s|@POST@|$post_tap|" \
  "$here/lane_deck.sp" > "$dir/lane.sp"

# run the transistor lane
echo "lane: ngspice to $stop s in $dir" >&2
rm -f "$dir/slicer.txt" "$dir/retimed.txt" "$dir/supplies.txt" "$dir/listing.txt"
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
for table in slicer retimed supplies listing; do
  [ -s "$dir/$table.txt" ] || fail "ngspice wrote no $table.txt"
done
echo "lane: ngspice done in $cpu_seconds CPU seconds" >&2

# check the run reached its stop time
end=$(awk 'NR > 1 { t = $1 } END { printf "%.6e", t }' "$dir/slicer.txt")
awk -v e="$end" -v s="$stop" 'BEGIN { exit !(e >= s * 0.999) }' || fail "the run stopped at $end s, short of $stop s"

# count the transistors of the expanded deck, kit cells included
awk -f "$root/tools/lane/transistors.awk" "$dir/listing.txt" > "$dir/transistors.out"
transistors_status=$?

# measure symbols, eye and energy
"$bin/lane_compare" --table "$dir/retimed.txt" --sent "$dir/sent.txt" --vdd "$SIGNOFF_VDD" \
  --from $settle --window 32 --start-regular > "$dir/compare.out"
compare_status=$?
"$bin/lane_eye" --table "$dir/slicer.txt" --column slicer_in --sent "$dir/sent.txt" --from $settle \
  --to "$end" --delay-min 0 --delay-max 3e-9 > "$dir/eye.out"
eye_status=$?
"$bin/lane_energy" --table "$dir/supplies.txt" --vdd "$SIGNOFF_VDD" --from $settle --to "$end" \
  --bitrate 16e9 --group tx=1 --group drv=1 --group rx=1 --group cml=0.0625 --group fwd=0.0625 \
  --group load=0 > "$dir/energy.out"
energy_status=$?

# measure the slicer clock from where the comparison started
clock_from=$(awk '$1 == "compare_from_ns" && $2 == "=" { printf "%.4e", $3 * 1e-9 }' "$dir/compare.out")
[ -n "$clock_from" ] || clock_from=$settle
"$bin/lane_alternation" --table "$dir/slicer.txt" --column slicer_clock --vdd "$SIGNOFF_VDD" \
  --from $clock_from --to "$end" --name sampling_clock_alternation_ps \
  --true-name sampling_clock_true_alternation_ps > "$dir/alternation.out"
alternation_status=$?

# measure the model's eye over the same symbols
"$bin/gorva_model" --tables "$dir/tables" --eye-over "$dir/sent.txt" --codes "$codes" --from $settle \
  --neighbour-seed 101 --neighbour-seed 202 > "$dir/model_eye.out" 2> "$dir/model_eye.log"
model_status=$?
model_eye=$(awk '$1 == "eye_height_mv" && $2 == "=" { print $3 }' "$dir/model_eye.out")
lane_eye=$(awk '$1 == "eye_height_mv" && $2 == "=" { print $3 }' "$dir/eye.out")
"$bin/lane_agreement" --model "$model_eye" --transistor "$lane_eye" > "$dir/agreement.out"
agreement_status=$?

# print the figures
cat "$dir/compare.out" "$dir/eye.out" "$dir/energy.out" "$dir/alternation.out" "$dir/agreement.out" \
  "$dir/transistors.out"
sed -e 's/^eye/model_eye/' "$dir/model_eye.out"
echo "cpu_seconds = $cpu_seconds"
awk -v c="$cpu_seconds" -v s="$stop" 'BEGIN { printf "cpu_seconds_per_ns = %.1f\n", c / (s * 1e9) }'
missing=0
for name in symbol_errors symbols compare_from_ns eye_height_mv eye_width_ui energy_pj_per_bit \
  sampling_clock_alternation_ps model_error_pct lane_transistors; do
  if ! grep -q -h "^$name = " "$dir/compare.out" "$dir/eye.out" "$dir/energy.out" "$dir/alternation.out" \
    "$dir/agreement.out" "$dir/transistors.out"; then
    echo "lane: $name was not measured" >&2
    missing=1
  fi
done
if [ $compare_status != 0 ] || [ $eye_status != 0 ] || [ $energy_status != 0 ] ||
  [ $alternation_status != 0 ] || [ $model_status != 0 ] || [ $agreement_status != 0 ] ||
  [ $transistors_status != 0 ] || [ $missing != 0 ]; then
  fail "a measurement failed (compare $compare_status, eye $eye_status, energy $energy_status," \
    "alternation $alternation_status, model eye $model_status, agreement $agreement_status," \
    "transistors $transistors_status)"
fi
echo "lane: done" >&2
