#!/bin/bash
# Command-line checks of gorva_model
set -uo pipefail

model=$1
cases=$2
failures=0
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# expect a failing exit and a message naming the fault
expect_failure() {
  local what=$1 pattern=$2
  shift 2
  if "$@" > "$scratch/out" 2> "$scratch/err"; then
    echo "  FAIL: $what exits 0" >&2
    failures=$((failures + 1))
  elif grep -q "$pattern" "$scratch/err"; then
    echo "  pass: $what fails with: $(grep -m1 "$pattern" "$scratch/err")" >&2
  else
    echo "  FAIL: $what fails without naming '$pattern'" >&2
    cat "$scratch/err" >&2
    failures=$((failures + 1))
  fi
}

echo "gorva_model command line" >&2
expect_failure "a missing tables folder" "pulse.txt: cannot open" "$model" --tables "$scratch/none"
cp -r "$cases/model_test_tables" "$scratch/garbled"
sed -i '30s/.*/1.0e-12 0.1 0.1 nan 0 0 0 0 0/' "$scratch/garbled/pulse.txt"
expect_failure "a garbled pulse table" "pulse.txt:30" "$model" --tables "$scratch/garbled"
cp -r "$cases/model_test_tables" "$scratch/assumed"
printf 'rj_s = 0.5e-12\ndj_s = 2.0e-12\nsupply_rms_v = 0.002\n' > "$scratch/assumed/jitter.txt"
expect_failure "tables with the old assumed jitter" "rj_s is an assumed figure" "$model" --tables "$scratch/assumed"
cp -r "$cases/model_test_tables" "$scratch/narrow"
awk '/^#/ || $1 == "code" { print; next } $1 ~ /^[0-9]+$/ && $1 % 2 == 0 { print $1 / 2, $2 }' \
  "$cases/model_test_tables/rx_delay.txt" > "$scratch/narrow/rx_delay.txt"
expect_failure "half the phase codes of the logic's 128" "rx_phase has 7 bits" "$model" --tables "$scratch/narrow" --lanes 1
expect_failure "an unknown option" "unknown option --lane" "$model" --tables "$cases/model_test_tables" --lane 3
expect_failure "too many lanes" "lanes must be" "$model" --tables "$cases/model_test_tables" --lanes 17
expect_failure "a missing sent list" "cannot open" "$model" --tables "$cases/model_test_tables" \
  --eye-over "$scratch/none.txt" --codes "$scratch/none.sh"

# An eye over the lane bench's own stimulus, with fixed codes, through a channel without ISI or
# crosstalk: every edge is a clean step 119.5 ps after its symbol starts, so with the post tap off
# each eye is exactly its level spacing, and the eye height is the smallest spacing at level trim 0x88.
echo "gorva_model --eye-over" >&2
bin=$(dirname "$model")
cp -r "$cases/model_test_tables" "$scratch/flat"
awk '/^#/ { print; next }
     !header { print; header = 1; for (i = 1; i <= NF; i++) name[i] = $i; next }
     { rows[++count] = $0; for (i = 2; i <= NF; i++) final[i] = $i }
     END {
       for (r = 1; r <= count; r++) {
         split(rows[r], value)
         line = value[1]
         for (i = 2; i in value; i++) line = line " " (value[1] >= 119.5e-12 && name[i] !~ /^xtalk/ ? final[i] : 0)
         print line
       }
     }' "$cases/model_test_tables/pulse.txt" > "$scratch/flat/pulse.txt"
expected=$(awk '$1 == 8 && $2 == 8 { a = $4 - $3; b = $5 - $4; c = $6 - $5
  m = a < b ? a : b; m = m < c ? m : c; printf "%.3f", m * 1e3 }' "$cases/model_test_tables/levels.txt")
if "$bin/lane_stimulus" --out-dir "$scratch" --vdd 0.7 --words 40 --change 600e-12 > /dev/null &&
   printf 'post_tap=0\nlevel_trim=136\nthreshold0=88\nthreshold1=175\nthreshold2=262\nslicer_trim=(32 32 32 32 32 32)\nrx_phase=17\n' \
     > "$scratch/codes.sh" &&
   "$model" --tables "$scratch/flat" --eye-over "$scratch/sent.txt" --codes "$scratch/codes.sh" \
     > "$scratch/eye.out" 2> "$scratch/eye.err"; then
  height=$(sed -n 's/^eye_height_mv = //p' "$scratch/eye.out")
  if awk -v h="$height" -v e="$expected" 'BEGIN { exit !(h != "" && e > 50 && h > e - 0.5 && h < e + 0.5) }'; then
    echo "  pass: eye height $height mV over the stimulus, the smallest level spacing is $expected mV" >&2
  else
    echo "  FAIL: eye height '$height' mV over the stimulus, expected the smallest level spacing, $expected mV" >&2
    failures=$((failures + 1))
  fi
else
  cat "$scratch/eye.err" >&2
  echo "  FAIL: the eye over the lane stimulus did not run" >&2
  failures=$((failures + 1))
fi

# Lane 0 stands for the transistor lane, which has no mismatch, so with --nominal-lane0 its trained
# slicer trims must not depend on the seed, and they must differ from the trims with the offsets of
# seed 1.
echo "gorva_model --nominal-lane0" >&2
trims() {
  "$model" --tables "$cases/model_test_tables" --lanes 1 --seed "$1" "${@:2}" --write-codes "$scratch/trims.sh" \
    > /dev/null 2> "$scratch/trims.err" && sed -n 's/^slicer_trim=//p' "$scratch/trims.sh"
}
if nominal_a=$(trims 1 --nominal-lane0) && nominal_b=$(trims 2 --nominal-lane0) && random_a=$(trims 1) &&
   [ -n "$nominal_a" ] && [ -n "$random_a" ]; then
  if [ "$nominal_a" = "$nominal_b" ] && [ "$nominal_a" != "$random_a" ]; then
    echo "  pass: trims $nominal_a at seeds 1 and 2 with --nominal-lane0, $random_a at seed 1 without" >&2
  else
    echo "  FAIL: trims $nominal_a and $nominal_b at seeds 1 and 2 with --nominal-lane0, $random_a at seed 1 without" >&2
    failures=$((failures + 1))
  fi

  # the receive duty trim is not trained yet, so the codes carry its reset value
  if grep -q '^rx_duty=8$' "$scratch/trims.sh"; then
    echo "  pass: the written codes carry rx_duty=8" >&2
  else
    echo "  FAIL: the written codes carry no rx_duty=8 line" >&2
    failures=$((failures + 1))
  fi
else
  cat "$scratch/trims.err" >&2
  echo "  FAIL: training lane 0 for its codes did not run" >&2
  failures=$((failures + 1))
fi

echo "test_model_cli: $failures failures" >&2
[ "$failures" = 0 ]
