#!/bin/bash
# Eye plot tests
# usage: tests/lane/test_plot_eye.sh CASES_DIR
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$1
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source "$(dirname "$0")/../report.sh"

# expect_fail NAME COMMAND... succeeds when the command exits non-zero and writes no picture
expect_fail() {
  local name=$1
  shift
  rm -f "$scratch/bad.png"
  "$@" > "$scratch/out" 2> "$scratch/err"
  [ $? -ne 0 ] && [ ! -e "$scratch/bad.png" ]
  report "$name" $?
}

# lay out a lane run folder from the known-answer eye
run=$scratch/run
mkdir -p "$run"
cp "$cases/lane_eye_a.txt" "$run/slicer.txt"
cp "$cases/lane_eye_sent.txt" "$run/sent.txt"
echo "eye_centre_delay_ps = 265.0" > "$run/eye.out"
echo "compare_from_ns = 0" > "$run/compare.out"

echo "test_plot_eye: a picture from a run folder"
bash "$root/tools/lane/plot_eye.sh" "$run" "$scratch/eye.png" "test eye" > "$scratch/plot.out" 2> "$scratch/plot.err"
report "plot_eye.sh runs" $?
[ "$(head -c 8 "$scratch/eye.png" | od -An -tx1 | tr -d ' \n')" = 89504e470d0a1a0a ]
report "it writes a PNG" $?
grep -q '^eye_plot_segments = 95$' "$scratch/plot.out"
report "it draws the 95 segments that do not wrap" $?

echo "test_plot_eye: bad inputs"
plot=(/usr/bin/python3 "$root/tools/lane/plot_eye.py" --sent "$run/sent.txt" --from 0 --to 6.9e-9 --delay 265e-12
  --title x --out "$scratch/bad.png")
expect_fail "a missing column fails" "${plot[@]}" --table "$run/slicer.txt" --column none
expect_fail "a garbled table fails" "${plot[@]}" --table "$cases/channel_garbled_ac.txt" --column slicer_in
expect_fail "a missing table fails" "${plot[@]}" --table "$scratch/none.txt" --column slicer_in
expect_fail "a window without samples fails" "${plot[@]/6.9e-9/1e-12}" --table "$run/slicer.txt" --column slicer_in
rm "$run/eye.out"
expect_fail "a run without its eye measurement fails" bash "$root/tools/lane/plot_eye.sh" "$run" "$scratch/bad.png"

if [ $failures -ne 0 ]; then
  echo "test_plot_eye: $failures failed"
  exit 1
fi
echo "test_plot_eye: all passed"
