#!/bin/bash
# Threshold DAC measurement tests
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases
steps=$root/benches/dac/steps.awk
codes=$root/benches/dac/codes.awk
failures=0

# compare one figure of a passing case
expect() {
  local name=$1 output=$2 figure=$3 value=$4
  local got
  got=$(awk -v figure="$figure" '$1 == figure { print $3 }' <<< "$output")
  if [ -z "$got" ] || ! awk -v a="$got" -v b="$value" 'BEGIN { exit !(a - b < 1e-3 && b - a < 1e-3) }'; then
    echo "FAIL $name: $figure is '${got}', expected $value"
    failures=$((failures + 1))
  else
    echo "pass $name: $figure = $got"
  fi
}

# require a case to be refused
refuse() {
  local name=$1
  shift
  if "$@" > /dev/null 2>&1; then
    echo "FAIL $name: accepted"
    failures=$((failures + 1))
  else
    echo "pass $name: refused"
  fi
}

# find the worst step on either output order
out=$(awk -f "$steps" "$cases/dac_steps_big1_small2.txt" 2>/dev/null)
expect big1_small2 "$out" step_max_mv 1.4
expect big1_small2 "$out" step_min_mv 0.6
expect big1_small2 "$out" range_mv 510.6

out=$(awk -f "$steps" "$cases/dac_steps_big2_small0.txt" 2>/dev/null)
expect big2_small0 "$out" step_max_mv 1.4
expect big2_small0 "$out" step_min_mv 0.6
expect big2_small0 "$out" range_mv 510.6

# keep the sign of a reversed code
out=$(awk -f "$steps" "$cases/dac_steps_reversed.txt" 2>/dev/null)
expect reversed "$out" step_min_mv -0.5
expect reversed "$out" step_max_mv 1.0
expect reversed "$out" range_mv 509.5

# undo the per-output code offset of the sweep
out=$(awk -f "$codes" "$cases/dac_sweep_ideal.txt" | awk -f "$steps" 2>/dev/null)
expect sweep_ideal "$out" step_max_mv 1.0
expect sweep_ideal "$out" step_min_mv 1.0
expect sweep_ideal "$out" range_mv 511

# refuse missing, garbled and repeated data
refuse missing awk -f "$steps" "$cases/dac_steps_missing.txt"
refuse garbled awk -f "$steps" "$cases/dac_steps_garbled.txt"
refuse repeated awk -f "$steps" "$cases/dac_steps_repeated.txt"
refuse empty awk -f "$steps" /dev/null
refuse short_sweep bash -c "awk -f '$codes' '$cases/dac_sweep_short.txt' | awk -f '$steps'"
refuse ragged_sweep bash -c "awk -f '$codes' '$cases/dac_steps_reversed.txt' | awk -f '$steps'"

if [ "$failures" -ne 0 ]; then
  echo "dac measurement tests: $failures failed"
  exit 1
fi
echo "dac measurement tests: all passed"
