#!/bin/bash
# True alternation tests
# usage: tests/lane/test_true_alternation.sh BIN_DIR CASES_DIR
set -u

bin=$1 cases=$2
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source "$(dirname "$0")/../report.sh"

# expect COLUMN NAME VALUE checks one printed figure within 0.01 ps
expect() {
  local column=$1 name=$2 value=$3
  "$bin/lane_alternation" --table "$cases/lane_true_alternation.txt" --column "$column" --vdd 0.7 --from 0 \
    --name alt --true-name true_alt > "$scratch/out" 2> "$scratch/err"
  local status=$?
  local got
  got=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$scratch/out")
  [ $status = 0 ] && awk -v g="$got" -v e="$value" 'BEGIN { d = g - e; exit !(g != "" && d <= 0.01 && -d <= 0.01) }'
  report "$column: $name = $value (got ${got:-nothing})" $?
}

# expect_fail NAME COMMAND... succeeds when the command exits non-zero and prints no figure
expect_fail() {
  local name=$1
  shift
  "$@" > "$scratch/out" 2> "$scratch/err"
  [ $? -ne 0 ] && [ ! -s "$scratch/out" ]
  report "$name" $?
}

# The periods of the rising edges alternate by 1.2 ps and of the falling edges by 0.4 ps, with period
# jitter that averages out, so the true figure is 1.2 ps where the old one reads 1.1 ps.
echo "test_true_alternation: even periods longer"
expect even_longer true_alt_rise 1.2
expect even_longer true_alt_fall 0.4
expect even_longer true_alt 1.2
expect even_longer alt 1.1

echo "test_true_alternation: odd periods longer"
expect odd_longer true_alt_rise 1.2
expect odd_longer true_alt 1.2

echo "test_true_alternation: falling edges worse"
expect fall_worse true_alt_rise 0.4
expect fall_worse true_alt_fall 1.2
expect fall_worse true_alt 1.2

echo "test_true_alternation: bad inputs"
expect_fail "a garbled table fails" "$bin/lane_alternation" --table "$cases/channel_garbled_ac.txt" \
  --column even_longer --vdd 0.7 --from 0 --true-name true_alt
expect_fail "a missing table fails" "$bin/lane_alternation" --table "$cases/none.txt" \
  --column even_longer --vdd 0.7 --from 0 --true-name true_alt
expect_fail "fewer than three edges fail" "$bin/lane_alternation" --table "$cases/lane_true_alternation.txt" \
  --column even_longer --vdd 0.7 --from 0 --to 400e-12 --true-name true_alt

if [ $failures -ne 0 ]; then
  echo "test_true_alternation: $failures failed"
  exit 1
fi
echo "test_true_alternation: all passed"
