#!/bin/bash
# Lane tool tests
set -u

bin=${BUILD:-build}/bin
cases=tests/cases
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
passed=0 failed=0

report() {
  if [ "$2" = 0 ]; then
    echo "pass $1"
    passed=$((passed + 1))
  else
    echo "FAIL $1"
    failed=$((failed + 1))
  fi
}

# figure NAME FILE prints the value of one "name = number" line
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# near VALUE EXPECTED TOLERANCE succeeds when |value - expected| <= tolerance
near() { awk -v v="$1" -v e="$2" -v t="$3" 'BEGIN { d = v - e; if (v == "" || d > t || -d > t) exit 1 }'; }

# expect_fail NAME COMMAND... succeeds when the command exits non-zero
expect_fail() {
  local name=$1
  shift
  "$@" > "$scratch/out" 2> "$scratch/err"
  [ $? -ne 0 ]
  report "$name" $?
}

echo "lane tool tests"

# eye: heights 80 70 60 mV with eye 1 narrowed, then 60 70 80 with eye 0 narrowed
eye_args="--column slicer_in --sent $cases/lane_eye_sent.txt --from 0 --to 6.9e-9 --delay-min 50e-12 --delay-max 450e-12"
$bin/lane_eye --table $cases/lane_eye_a.txt $eye_args > "$scratch/eye_a"
report "eye runs on case a" $?
near "$(figure eye0_height_mv "$scratch/eye_a")" 80 0.5 && near "$(figure eye1_height_mv "$scratch/eye_a")" 70 0.5 &&
  near "$(figure eye2_height_mv "$scratch/eye_a")" 60 0.5
report "eye a: heights 80 70 60 mV" $?
near "$(figure eye_height_mv "$scratch/eye_a")" 60 0.5
report "eye a: smallest height is eye 2" $?
near "$(figure eye1_width_ui "$scratch/eye_a")" 0.69 0.03 && near "$(figure eye0_width_ui "$scratch/eye_a")" 0.98 0.02 &&
  near "$(figure eye2_width_ui "$scratch/eye_a")" 0.98 0.02
report "eye a: a boundary 30 ps late narrows eye 1 only" $?
near "$(figure eye_width_ui "$scratch/eye_a")" 0.69 0.03
report "eye a: smallest width is eye 1" $?
near "$(figure eye_centre_delay_ps "$scratch/eye_a")" 265 3
report "eye a: centre 265 ps after launch" $?
near "$(figure eye0_centre_mv "$scratch/eye_a")" 50 0.5 && near "$(figure eye1_centre_mv "$scratch/eye_a")" 150 0.5 &&
  near "$(figure eye2_centre_mv "$scratch/eye_a")" 250 0.5
report "eye a: eye centres 50 150 250 mV, the midpoints for the thresholds" $?

$bin/lane_eye --table $cases/lane_eye_b.txt $eye_args > "$scratch/eye_b"
report "eye runs on case b" $?
near "$(figure eye0_height_mv "$scratch/eye_b")" 60 0.5 && near "$(figure eye2_height_mv "$scratch/eye_b")" 80 0.5 &&
  near "$(figure eye_height_mv "$scratch/eye_b")" 60 0.5
report "eye b: heights 60 70 80 mV, smallest is eye 0" $?
near "$(figure eye0_width_ui "$scratch/eye_b")" 0.69 0.03 && near "$(figure eye_width_ui "$scratch/eye_b")" 0.69 0.03
report "eye b: smallest width is eye 0" $?

expect_fail "eye fails on a missing table" $bin/lane_eye --table $cases/lane_eye_none.txt $eye_args
sed '20s/.*/2.1e-09 0.1x/' $cases/lane_eye_a.txt > "$scratch/garbled.txt"
expect_fail "eye fails on a garbled number" $bin/lane_eye --table "$scratch/garbled.txt" $eye_args
expect_fail "eye fails on a missing column" $bin/lane_eye --table $cases/lane_eye_a.txt \
  --column slicer --sent $cases/lane_eye_sent.txt --from 0 --to 6.9e-9 --delay-min 50e-12 --delay-max 450e-12
expect_fail "eye fails when the window leaves the waveform" $bin/lane_eye --table $cases/lane_eye_a.txt \
  --column slicer_in --sent $cases/lane_eye_sent.txt --from 0 --to 9e-9 --delay-min 50e-12 --delay-max 450e-12

# compare: clean, four wrong symbols, inverted outputs and a missing stream
compare_args="--sent $cases/lane_compare_sent.txt --vdd 0.7 --from 2e-9"
$bin/lane_compare --table $cases/lane_compare_ok.txt $compare_args > "$scratch/ok"
report "compare runs on the clean case" $?
[ "$(figure symbol_errors "$scratch/ok")" = 0 ] && [ "$(figure symbols "$scratch/ok")" = 106 ]
report "compare: 106 symbols, no error" $?
near "$(figure latency_ps "$scratch/ok")" 1300 1
report "compare: latency 1300 ps" $?
[ "$(figure compare_from_ns "$scratch/ok")" = 2.050 ] && [ -z "$(figure dropped_irregular "$scratch/ok")" ]
report "compare: compares from the rck0b decision at 2.050 ns" $?

$bin/lane_compare --table $cases/lane_compare_errors.txt $compare_args > "$scratch/errors"
report "compare runs on the case with errors" $?
[ "$(figure symbol_errors "$scratch/errors")" = "$(figure symbol_errors $cases/lane_compare_errors.expected)" ] &&
  [ "$(figure bubbles "$scratch/errors")" = "$(figure bubbles $cases/lane_compare_errors.expected)" ]
report "compare: every flipped decision is one wrong symbol, bubbles counted" $?

$bin/lane_compare --table $cases/lane_compare_inverted.txt $compare_args --polarity inverted > "$scratch/inverted"
report "compare reads inverted outputs when told" $?
[ "$(figure symbol_errors "$scratch/inverted")" = 0 ]
report "compare: inverted outputs decode without error" $?
expect_fail "compare fails to align inverted outputs read as true" \
  $bin/lane_compare --table $cases/lane_compare_inverted.txt $compare_args
expect_fail "compare fails on a missing stream" \
  $bin/lane_compare --table $cases/lane_compare_missing.txt $compare_args
expect_fail "compare fails on a missing sent list" \
  $bin/lane_compare --table $cases/lane_compare_ok.txt --sent $cases/lane_none.txt --vdd 0.7 --from 2e-9
sed '5s/ 0 / zero /' $cases/lane_compare_ok.txt > "$scratch/garbled.txt"
expect_fail "compare fails on a garbled row" $bin/lane_compare --table "$scratch/garbled.txt" $compare_args

# compare from a regular clock: the clean case with the rck0 pulse at 2.3 ns, 14.3 ns or both removed
skip_pulses() {
  awk -v early="$1" -v late="$2" '
    NR > 1 && early && $1 > 2.28e-9 && $1 < 2.55e-9 { $2 = 0 }
    NR > 1 && late && $1 > 14.28e-9 && $1 < 14.55e-9 { $2 = 0 }
    { print }' $cases/lane_compare_ok.txt
}
cmp -s <(skip_pulses 1 0) $cases/lane_compare_skip_early.txt &&
  cmp -s <(skip_pulses 0 1) $cases/lane_compare_skip_late.txt &&
  cmp -s <(skip_pulses 1 1) $cases/lane_compare_skip_both.txt
report "compare: the skip cases are the clean case less the rck0 pulses at 2.3 and 14.3 ns" $?

$bin/lane_compare --table $cases/lane_compare_ok.txt $compare_args --start-regular > "$scratch/regular"
report "compare runs from a regular clock on the clean case" $?
[ "$(figure dropped_irregular "$scratch/regular")" = 0 ] && [ "$(figure compare_from_ns "$scratch/regular")" = 2.050 ] &&
  [ "$(figure symbols "$scratch/regular")" = 106 ] && [ "$(figure symbol_errors "$scratch/regular")" = 0 ]
report "compare: a regular clock drops nothing, 106 symbols from 2.050 ns" $?

# the 2 UI gap ends at the rck1 decision at 2.425 ns, which drops the rck0b and rck1b decisions
# at 2.05 and 2.175 ns and leaves sent symbols 9 to 111
$bin/lane_compare --table $cases/lane_compare_skip_early.txt $compare_args --start-regular > "$scratch/early"
report "compare runs from a regular clock after an early skip" $?
[ "$(figure compare_from_ns "$scratch/early")" = 2.425 ] && [ "$(figure dropped_irregular "$scratch/early")" = 2 ]
report "compare: early skip drops 2 decisions, compares from 2.425 ns" $?
[ "$(figure symbols "$scratch/early")" = 103 ] && [ "$(figure symbol_errors "$scratch/early")" = 0 ] &&
  near "$(figure latency_ps "$scratch/early")" 1300 1
report "compare: early skip leaves 103 symbols, no error, latency 1300 ps" $?
expect_fail "compare fails on an early skip without --start-regular" \
  $bin/lane_compare --table $cases/lane_compare_skip_early.txt $compare_args
grep -q "250.000000 ps apart near 2.425000 ns" "$scratch/err"
report "compare: the early skip is reported as a 250 ps gap at 2.425 ns" $?

# a skip after a whole window of regular periods is a fault, not start-up, and fails as without the option
late_message="ps apart near 14.425000 ns"
expect_fail "compare fails on a late skip with --start-regular" \
  $bin/lane_compare --table $cases/lane_compare_skip_late.txt $compare_args --start-regular
grep -q "$late_message" "$scratch/err"
report "compare: the late skip is reported as a gap at 14.425 ns" $?
expect_fail "compare fails on an early and a late skip with --start-regular" \
  $bin/lane_compare --table $cases/lane_compare_skip_both.txt $compare_args --start-regular
grep -q "$late_message" "$scratch/err"
report "compare: the late skip is not hidden behind the early one" $?

# energy: groups of 1.4, 0.7 and 2.1 mW, weighted both ways round
energy_args="--table $cases/lane_energy.txt --vdd 0.7 --from 0 --to 4e-9 --bitrate 16e9"
$bin/lane_energy $energy_args --group a=1 --group b=0.0625 --group c=0 > "$scratch/energy1"
report "energy runs" $?
near "$(figure power_b_mw "$scratch/energy1")" 0.7 0.001 && near "$(figure power_c_mw "$scratch/energy1")" 2.1 0.001
report "energy: a 25 % duty current of 4 mA averages 1 mA" $?
near "$(figure energy_pj_per_bit "$scratch/energy1")" 0.0902 0.0002
report "energy: 1.4 mW plus 1/16 of 0.7 mW is 0.0902 pJ/bit" $?
$bin/lane_energy $energy_args --group a=0.0625 --group b=1 --group c=0 > "$scratch/energy2"
near "$(figure energy_pj_per_bit "$scratch/energy2")" 0.0492 0.0002
report "energy: weights swapped give 0.0492 pJ/bit" $?
expect_fail "energy fails on a group whose current flows back" $bin/lane_energy $energy_args --group back=1
expect_fail "energy fails on a missing group" $bin/lane_energy $energy_args --group d=1
expect_fail "energy fails on a window past the waveform" \
  $bin/lane_energy --table $cases/lane_energy.txt --vdd 0.7 --from 0 --to 5e-9 --bitrate 16e9 --group a=1
expect_fail "energy fails on a missing table" \
  $bin/lane_energy --table $cases/lane_none.txt --vdd 0.7 --from 0 --to 4e-9 --bitrate 16e9 --group a=1

# stimulus: symbols against the separate generator, and the nibble bits against the symbols
$bin/lane_stimulus --out-dir "$scratch" --vdd 0.7 --words 6 --change 300e-12 > "$scratch/stimulus.out"
report "stimulus runs" $?
diff <(grep -v '^#' "$scratch/sent.txt") <(grep -v '^#' $cases/lane_stimulus_sent.txt) > /dev/null
report "stimulus: sent list matches the separate PRBS7 and Gray coder" $?

# evaluate one source's PWL at a time from the generated deck (B sources, "v = pwl(time, t, v, ...)")
pwl_at() {
  awk -v source="b$1" -v at="$2" '
    $1 == source { inside = 1; next }
    inside && /^\+/ { for (i = 2; i <= NF; i++) { gsub(/[,)]/, "", $i); if ($i != "") list[n++] = $i } ; next }
    inside { inside = 0 }
    END {
      value = list[1]
      for (i = 0; i + 1 < n; i += 2) if (list[i] + 0 <= at + 0) value = list[i + 1]
      print value
    }' "${stimulus:-$scratch/stimulus.spice}"
}
bits_ok=0
for word in 1 3 4; do
  at=$(awk -v w=$word 'BEGIN { print 300e-12 + (w - 1) * 500e-12 + 250e-12 }')
  for slot in 0 1 2 3; do
    level=$(awk -v n=$((4 * word + slot)) '$1 == n { print $3 }' "$scratch/sent.txt")
    post=$(awk -v n=$((4 * word + slot - 1)) '$1 == n { print $3 }' "$scratch/sent.txt")
    msb=$(awk -v l=$level 'BEGIN { print (l >= 2) ? 0.7 : 0 }')
    lsb=$(awk -v l=$level 'BEGIN { print (l % 2) ? 0.7 : 0 }')
    msbp=$(awk -v l=$post 'BEGIN { print (l >= 2) ? 0.7 : 0 }')
    [ "$(pwl_at msb_d$slot $at)" = "$msb" ] && [ "$(pwl_at lsb_d$slot $at)" = "$lsb" ] &&
      [ "$(pwl_at msbp_d$slot $at)" = "$msbp" ] || bits_ok=1
  done
done
report "stimulus: nibble bits carry each symbol's planes, post planes one slot later" $bits_ok
# Every source is a B source of time, and its last segment is flat, because a B source's pwl carries the
# last slope on past the last point. Twenty sources: sixteen nibble bits and four neighbours.
awk '
  /^[bv]/ { sources++; if ($0 !~ /^b[a-z_0-9]+ stim_[a-z_0-9]+ 0 v = pwl\(time,$/) bad++; last = "" ; next }
  /^\+/ { line = $0; gsub(/[,)+]/, " ", line); n = split(line, f, " "); for (i = 1; i <= n; i++) tail[++k] = f[i]
          if ($0 ~ /\)$/) { if (k < 4 || tail[k] != tail[k - 2] || !(tail[k - 1] > tail[k - 3])) bad++; k = 0 } }
  END { exit !(sources == 20 && bad == 0) }' "$scratch/stimulus.spice"
report "stimulus: twenty B sources of time, each ending on a flat segment" $?
# stimulus with inverted nibble bits: same symbols, every nibble bit the complement
mkdir -p "$scratch/nibbles_inverted"
$bin/lane_stimulus --out-dir "$scratch/nibbles_inverted" --vdd 0.7 --words 6 --change 300e-12 --nibble-polarity inverted \
  > "$scratch/stimulus_inverted.out"
report "stimulus runs with inverted nibble bits" $?
cmp -s "$scratch/sent.txt" "$scratch/nibbles_inverted/sent.txt"
report "stimulus: inverted nibble bits leave the sent list alone" $?
inverted_ok=0
for at in 450e-12 950e-12 1450e-12 1950e-12; do
  for source in msb_d0 msb_d3 lsb_d1 msbp_d2 lsbp_d3; do
    true_value=$(pwl_at $source $at)
    inverted_value=$(stimulus=$scratch/nibbles_inverted/stimulus.spice pwl_at $source $at)
    awk -v t="$true_value" -v i="$inverted_value" 'BEGIN { d = t + i - 0.7; exit !(t != "" && i != "" && d < 1e-9 && d > -1e-9) }' ||
      inverted_ok=1
  done
done
report "stimulus: each inverted nibble bit is vdd less the true one" $inverted_ok
# stimulus with a shorter nibble edge: nibble ramps take 11 ps, the neighbours keep 20 ps
first_ramp() {
  awk -v source="b$1" '
    $1 == source { inside = 1; next }
    inside && /^\+/ { for (i = 2; i <= NF; i++) { gsub(/[,)]/, "", $i); if ($i != "") list[n++] = $i } ; next }
    inside { inside = 0 }
    END { for (i = 2; i + 1 < n; i += 2) if (list[i + 1] != list[i - 1]) { printf "%.3e\n", list[i] - list[i - 2]; exit } }' "$2"
}
mkdir -p "$scratch/nibble_edge"
$bin/lane_stimulus --out-dir "$scratch/nibble_edge" --vdd 0.7 --words 6 --change 300e-12 --nibble-edge 11e-12 \
  > "$scratch/stimulus_edge.out"
report "stimulus runs with a nibble edge" $?
near "$(first_ramp msb_d1 "$scratch/nibble_edge/stimulus.spice")" 11e-12 1e-15 &&
  near "$(first_ramp lsbp_d2 "$scratch/nibble_edge/stimulus.spice")" 11e-12 1e-15 &&
  near "$(first_ramp nd_a "$scratch/nibble_edge/stimulus.spice")" 20e-12 1e-15 &&
  near "$(first_ramp msb_d1 "$scratch/stimulus.spice")" 20e-12 1e-15
report "stimulus: nibble ramps take the nibble edge, neighbour ramps the edge" $?
expect_fail "stimulus fails on a garbled nibble edge" \
  $bin/lane_stimulus --out-dir "$scratch/nibble_edge" --vdd 0.7 --words 6 --change 300e-12 --nibble-edge fast
expect_fail "stimulus fails on a nibble edge longer than the first change" \
  $bin/lane_stimulus --out-dir "$scratch/nibble_edge" --vdd 0.7 --words 6 --change 300e-12 --nibble-edge 400e-12
expect_fail "stimulus fails on an unknown nibble polarity" \
  $bin/lane_stimulus --out-dir "$scratch/nibbles_inverted" --vdd 0.7 --words 6 --change 300e-12 --nibble-polarity upside
expect_fail "stimulus fails without an output folder" $bin/lane_stimulus --vdd 0.7 --words 6 --change 300e-12
expect_fail "stimulus fails on a garbled word count" \
  $bin/lane_stimulus --out-dir "$scratch" --vdd 0.7 --words six --change 300e-12

# alternation: rising edges worse (10 ps against 4), then falling edges worse (8 ps against 3)
alt_args="--table $cases/lane_alternation.txt --vdd 0.7 --from 0 --name alt"
$bin/lane_alternation $alt_args --column rise_worse > "$scratch/alt_a"
report "alternation runs" $?
near "$(figure alt "$scratch/alt_a")" 10 0.05 && near "$(figure alt_rise "$scratch/alt_a")" 10 0.05 &&
  near "$(figure alt_fall "$scratch/alt_a")" 4 0.05
report "alternation: rising edges 10 ps, falling 4 ps, worst 10 ps" $?
$bin/lane_alternation $alt_args --column fall_worse > "$scratch/alt_b"
near "$(figure alt "$scratch/alt_b")" 8 0.05 && near "$(figure alt_rise "$scratch/alt_b")" 3 0.05
report "alternation: falling edges worse, worst 8 ps" $?
expect_fail "alternation fails on a missing column" $bin/lane_alternation $alt_args --column none
expect_fail "alternation fails with fewer than three edges" $bin/lane_alternation $alt_args \
  --column rise_worse --to 0.5e-9
expect_fail "alternation fails on a garbled table" $bin/lane_alternation --table $cases/channel_garbled_ac.txt \
  --column rise_worse --vdd 0.7 --from 0

# agreement: 10 % when the model reads 44 mV against 40, 9.09 % the other way round
$bin/lane_agreement --model 44 --transistor 40 > "$scratch/agree_a"
near "$(figure model_error_pct "$scratch/agree_a")" 10 0.01
report "agreement: 44 mV against 40 mV is 10 %" $?
$bin/lane_agreement --model 40 --transistor 44 > "$scratch/agree_b"
near "$(figure model_error_pct "$scratch/agree_b")" 9.09 0.01
report "agreement: 40 mV against 44 mV is 9.09 %, the transistor eye is the reference" $?
expect_fail "agreement fails on a closed transistor eye" $bin/lane_agreement --model 10 --transistor 0
expect_fail "agreement fails on a garbled figure" $bin/lane_agreement --model ten --transistor 40
expect_fail "agreement fails without the model figure" $bin/lane_agreement --transistor 40

# transistors: 14 in three buffers and an inverter, kit devices named M counted too
awk -f tools/lane/transistors.awk $cases/lane_listing_known.txt > "$scratch/count"
report "transistors runs on the known listing" $?
[ "$(figure lane_transistors "$scratch/count")" = 14 ]
report "transistors: 14 devices, no resistor, capacitor or source" $?
sed 's/ : n\.xb2\./ : m.xb2./' $cases/lane_listing_known.txt > "$scratch/kit_listing.txt"
awk -f tools/lane/transistors.awk "$scratch/kit_listing.txt" > "$scratch/count_kit"
[ "$(figure lane_transistors "$scratch/count_kit")" = 14 ]
report "transistors: devices named M count as well" $?
expect_fail "transistors fails on a missing listing" awk -f tools/lane/transistors.awk $cases/lane_listing_none.txt
expect_fail "transistors fails on an empty listing" awk -f tools/lane/transistors.awk /dev/null
sed '0,/nmos_lvt/s//nmos_lvx/' $cases/lane_listing_known.txt > "$scratch/garbled_listing.txt"
expect_fail "transistors fails on a device without a MOS model" awk -f tools/lane/transistors.awk "$scratch/garbled_listing.txt"
grep -v ' : n\.' $cases/lane_listing_known.txt > "$scratch/passive_listing.txt"
expect_fail "transistors fails on a listing with no transistor" awk -f tools/lane/transistors.awk "$scratch/passive_listing.txt"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
