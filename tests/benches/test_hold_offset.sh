#!/bin/bash
# Held-stage offset from the crossing level
# usage: tests/benches/test_hold_offset.sh
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/common.sh"
failures=0

report() {
  if [ "$2" = 0 ]; then
    echo "  pass: $1"
  else
    echo "  FAIL: $1"
    failures=$((failures + 1))
  fi
}

# print the figure for the given lines, or nothing when the function fails
figure() {
  printf "%s" "$1" | hold_offset_mv 2>/dev/null | awk '$1 == "noise_hold_offset_mv" {print $3}'
}

echo "test_hold_offset: known answers"
# inverters 20 mV above a crossing at 0.330 V, amplifier 4 mV below 0.310 V
small="amp 0.306 0.306 0.309 0.311"$'\n'
large="inv 0.350 0.349 0.330 0.330"$'\n'
value=$(figure "$small$large")
report "worst of two stages is 20 mV ($value)" "$([ "$value" = 20.000 ] && echo 0 || echo 1)"
value=$(figure "$large$small")
report "same worst in the other order ($value)" "$([ "$value" = 20.000 ] && echo 0 || echo 1)"
value=$(figure "out 0.300 0.316 0.310 0.306"$'\n')
report "worse side of a pair is taken, n side 8 mV ($value)" "$([ "$value" = 8.000 ] && echo 0 || echo 1)"
value=$(figure "out 0.290 0.290 0.300 0.320"$'\n')
report "crossing level is the mean of rise and fall, 20 mV ($value)" "$([ "$value" = 20.000 ] && echo 0 || echo 1)"

echo "test_hold_offset: refused inputs"
for input in "amp 0.306 0.309 0.311"$'\n' "amp 0.306 x 0.309 0.311"$'\n' ""; do
  printf "%s" "$input" | hold_offset_mv > /dev/null 2>&1
  report "refuses '${input%$'\n'}'" "$([ $? != 0 ] && echo 0 || echo 1)"
done

if [ $failures != 0 ]; then
  echo "test_hold_offset: $failures failed"
  exit 1
fi
echo "test_hold_offset: all passed"
