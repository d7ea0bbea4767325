#!/bin/bash
# Replica spacing and alternation tests
set -uo pipefail

bin=$1 cases=$2
tool=clock_alternation
failures=0

# check one figure against its known value
expect() {
    local input=$1 name=$2 want=$3 output got
    if ! output=$("$bin/$tool" "$cases/$input" 2>&1); then
        echo "FAIL $input: exited non-zero"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    got=$(echo "$output" | awk -v n="$name" '$1 == n && $2 == "=" {print $3}')
    if [ -z "$got" ]; then
        echo "FAIL $input: no $name"; failures=$((failures + 1)); return
    fi
    if awk -v g="$got" -v w="$want" 'BEGIN {d = g - w; if (d < 0) d = -d; exit !(d <= 0.0005)}'; then
        echo "pass $input: $name = $got"
    else
        echo "FAIL $input: $name = $got, expected $want"; failures=$((failures + 1))
    fi
}

# check that a bad input is refused
refuse() {
    local input=$1 output
    output=$("$bin/$tool" "$cases/$input" 2>&1)
    local status=$?

    # refuse only by the tool's own error exits, so a missing binary (127) fails
    if [ $status -eq 0 ]; then
        echo "FAIL $input: accepted"; failures=$((failures + 1))
    elif [ $status -ne 1 ] && [ $status -ne 2 ]; then
        echo "FAIL $input: exit $status ($(echo "$output" | head -1))"; failures=$((failures + 1))
    else
        echo "pass $input: refused ($(echo "$output" | head -1))"
    fi
}

echo "test_alternation: known answers"
expect clock_alternation_known.txt mux_alternation_ps 5
expect clock_alternation_known.txt replica_spacing_0_180_ps 3
expect clock_alternation_known.txt replica_spacing_90_270_ps -2

echo "test_alternation: worst edge and worst spacing in either order"
expect clock_alternation_fall_worst.txt mux_alternation_ps 4
expect clock_alternation_rise_worst.txt mux_alternation_ps 4
expect clock_alternation_fall_worst.txt replica_spacing_0_180_ps -4
expect clock_alternation_rise_worst.txt replica_spacing_0_180_ps -4
expect clock_alternation_fall_worst.txt replica_spacing_90_270_ps -4
expect clock_alternation_rise_worst.txt replica_spacing_90_270_ps -4

echo "test_alternation: bad inputs"
refuse clock_alternation_missing.txt
refuse clock_alternation_garbled.txt
refuse clock_alternation_short.txt
refuse clock_alternation_gap.txt
refuse clock_alternation_swapped.txt
refuse clock_jitter_empty.txt
refuse clock_alternation_no_such_file.txt

if [ "$failures" -ne 0 ]; then
    echo "test_alternation: $failures failed"
    exit 1
fi
echo "test_alternation: all passed"
