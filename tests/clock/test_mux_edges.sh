#!/bin/bash
# Mux edge jitter tests
set -uo pipefail

bin=$1 cases=$2
tool=clock_mux_edges
failures=0

# stop when the tool is not built
if [ ! -x "$bin/$tool" ]; then
    echo "test_mux_edges: $bin/$tool is missing"
    exit 1
fi

# check the figure and the worst group against their known values
expect() {
    local input=$1 want=$2 worst=$3 output got
    if ! output=$("$bin/$tool" "$cases/$input" 2>&1); then
        echo "FAIL $input: exited non-zero"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    got=$(echo "$output" | awk '$1 == "mux_edge_jitter_ps" && $2 == "=" {print $3}')
    if [ "$got" != "$want" ]; then
        echo "FAIL $input: mux_edge_jitter_ps = '$got', expected $want"; failures=$((failures + 1)); return
    fi
    if ! echo "$output" | grep -q "worst is $worst\$"; then
        echo "FAIL $input: worst is not $worst"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    echo "pass $input: $got ps, $worst"
}

# check that a bad input is refused with a message and no figure
refuse() {
    local input=$1 output errors status
    errors=$(mktemp)
    output=$("$bin/$tool" "$cases/$input" 2> "$errors")
    status=$?
    if [ "$status" -eq 0 ]; then
        echo "FAIL $input: accepted ($output)"; failures=$((failures + 1))
    elif [ "$status" -ne 1 ] && [ "$status" -ne 2 ]; then
        echo "FAIL $input: exited $status"; sed 's/^/  /' "$errors"; failures=$((failures + 1))
    elif [ -n "$output" ]; then
        echo "FAIL $input: printed '$output' while failing"; failures=$((failures + 1))
    elif [ ! -s "$errors" ]; then
        echo "FAIL $input: no message"; failures=$((failures + 1))
    else
        echo "pass $input: refused ($(head -1 "$errors"))"
    fi
    rm -f "$errors"
}

echo "test_mux_edges: known rms, 3 ps on slot 2 falls and 1.5 ps next"
expect mux_edges_known.txt 3.000 "slot 2 fall"
expect mux_edges_offset.txt 3.000 "slot 2 fall"

echo "test_mux_edges: rises and falls swapped"
expect mux_edges_swapped.txt 3.000 "slot 2 rise"

echo "test_mux_edges: worst group in either order"
expect mux_edges_worst_early.txt 2.500 "slot 1 rise"
expect mux_edges_worst_late.txt 2.500 "slot 3 fall"

echo "test_mux_edges: bad inputs"
refuse mux_edges_missing.txt
refuse mux_edges_garbled.txt
refuse mux_edges_no_reference.txt
refuse mux_edges_boundary.txt
refuse mux_edges_short.txt
refuse mux_edges_single.txt

if [ "$failures" -ne 0 ]; then
    echo "test_mux_edges: $failures failed"
    exit 1
fi
echo "test_mux_edges: all passed"
