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
sed -i '30s/.*/1.0e-12 0.1 0.1 nan/' "$scratch/garbled/pulse.txt"
expect_failure "a garbled pulse table" "pulse.txt:30" "$model" --tables "$scratch/garbled"
expect_failure "an unknown option" "unknown option --lane" "$model" --tables "$cases/model_test_tables" --lane 3
expect_failure "too many lanes" "lanes must be" "$model" --tables "$cases/model_test_tables" --lanes 17
expect_failure "a missing sent list" "cannot open" "$model" --tables "$cases/model_test_tables" \
  --eye-over "$scratch/none.txt" --codes "$scratch/none.sh"

# an eye over the lane bench's own stimulus, with fixed codes
echo "gorva_model --eye-over" >&2
bin=$(dirname "$model")
if "$bin/lane_stimulus" --out-dir "$scratch" --vdd 0.7 --words 40 --change 600e-12 > /dev/null &&
   printf 'post_tap=6\nlevel_trim=136\nthreshold0=88\nthreshold1=175\nthreshold2=262\nslicer_trim=(32 32 32 32 32 32)\nrx_phase=17\n' \
     > "$scratch/codes.sh" &&
   "$model" --tables "$cases/model_test_tables" --eye-over "$scratch/sent.txt" --codes "$scratch/codes.sh" \
     > "$scratch/eye.out" 2> "$scratch/eye.err"; then
  height=$(sed -n 's/^eye_height_mv = //p' "$scratch/eye.out")
  if awk -v h="$height" 'BEGIN { exit !(h > 30 && h < 120) }'; then
    echo "  pass: eye height $height mV over the stimulus" >&2
  else
    echo "  FAIL: eye height '$height' mV over the stimulus, expected 30 to 120" >&2
    failures=$((failures + 1))
  fi
else
  cat "$scratch/eye.err" >&2
  echo "  FAIL: the eye over the lane stimulus did not run" >&2
  failures=$((failures + 1))
fi

echo "test_model_cli: $failures failures" >&2
[ "$failures" = 0 ]
