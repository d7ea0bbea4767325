#!/bin/bash
# Launch offset and high time tests
set -uo pipefail

bin=$1
tool=clock_launch
failures=0

# stop when the tool is not built
if [ ! -x "$bin/$tool" ]; then
    echo "test_launch: $bin/$tool is missing"
    exit 1
fi

# check the printed line against its known value
expect() {
    local label=$1 want=$2 output
    shift 2
    if ! output=$("$bin/$tool" "$@" 2>&1); then
        echo "FAIL $label: exited non-zero"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    if [ "$output" = "$want" ]; then
        echo "pass $label: $output"
    else
        echo "FAIL $label: printed '$output', expected '$want'"; failures=$((failures + 1))
    fi
}

# check that a bad input is refused with a message and no figure
refuse() {
    local label=$1 output errors status
    shift
    errors=$(mktemp)
    output=$("$bin/$tool" "$@" 2> "$errors")
    status=$?
    if [ "$status" -eq 0 ]; then
        echo "FAIL $label: accepted ($output)"; failures=$((failures + 1))
    elif [ "$status" -gt 2 ]; then
        echo "FAIL $label: exited $status"; sed 's/^/  /' "$errors"; failures=$((failures + 1))
    elif [ -n "$output" ]; then
        echo "FAIL $label: printed '$output' while failing"; failures=$((failures + 1))
    elif [ ! -s "$errors" ]; then
        echo "FAIL $label: no message"; failures=$((failures + 1))
    else
        echo "pass $label: refused ($(head -1 "$errors"))"
    fi
    rm -f "$errors"
}

data="0 250e-12 500e-12 750e-12 1000e-12"
late="3e-12 253e-12 503e-12 753e-12 1003e-12"

echo "test_launch: launch with a known offset"
expect "clock 3 ps late" "launch_ps = 3.000" launch --name launch_ps --clock "$late" --data "$data"
expect "clock 3 ps early" "launch_ps = -3.000" launch --name launch_ps --clock "$data" --data "$late"

echo "test_launch: unequal offsets in either order"
expect "offsets 2, 4, 6 ps" "launch_ps = 4.000" \
    launch --name launch_ps --clock "252e-12 504e-12 756e-12" --data "250e-12 500e-12 750e-12"
expect "offsets 2, 4, 6 ps, lists swapped" "launch_ps = -4.000" \
    launch --name launch_ps --clock "250e-12 500e-12 750e-12" --data "252e-12 504e-12 756e-12"
expect "offsets 2, 4, 6 ps, lists reversed" "launch_ps = 4.000" \
    launch --name launch_ps --clock "756e-12 504e-12 252e-12" --data "750e-12 500e-12 250e-12"

echo "test_launch: unpaired edges left out"
expect "clock edge before the first data edge" "launch_ps = 3.000" \
    launch --name launch_ps --clock "100e-12 253e-12 503e-12 753e-12" --data "250e-12 500e-12 750e-12"
expect "data edge before the first clock edge" "launch_ps = 3.000" \
    launch --name launch_ps --clock "253e-12 503e-12 753e-12" --data "100e-12 250e-12 500e-12 750e-12"
expect "edge exactly 125 ps away" "launch_ps = 3.000" \
    launch --name launch_ps --clock "125e-12 253e-12 503e-12 753e-12" --data "0 250e-12 500e-12 750e-12"

echo "test_launch: high time with a known value"
rise="0 250e-12 500e-12"
fall="124e-12 374e-12 624e-12"
expect "falls 124 ps after rises" "high_ps = 124.000" high --name high_ps --rise "$rise" --fall "$fall"
expect "falls 124 ps after rises, lists swapped" "high_ps = 126.000" high --name high_ps --rise "$fall" --fall "$rise"
expect "fall before the first rise" "high_ps = 124.000" \
    high --name high_ps --rise "100e-12 350e-12 600e-12" --fall "20e-12 224e-12 474e-12 724e-12"
expect "fall at the same time as a rise" "high_ps = 124.000" \
    high --name high_ps --rise "$rise" --fall "0 124e-12 374e-12 624e-12"
expect "unequal high times" "high_ps = 120.000" \
    high --name high_ps --rise "0 250e-12 500e-12" --fall "110e-12 370e-12 630e-12"

echo "test_launch: bad inputs"
refuse "two pairs" launch --name launch_ps --clock "3e-12 253e-12" --data "0 250e-12"
refuse "no pair within the window" launch --name launch_ps --clock "$late" --data "1500e-12 1750e-12 2000e-12"
refuse "no fall after a rise" high --name high_ps --rise "500e-12 750e-12" --fall "100e-12 200e-12"
refuse "clock time not a number" launch --name launch_ps --clock "3e-12 253e-12 x 753e-12" --data "$data"
refuse "data time with trailing text" launch --name launch_ps --clock "$late" --data "0 250e-12ps 500e-12"
refuse "rise time not finite" high --name high_ps --rise "0 nan 500e-12" --fall "$fall"
refuse "empty clock list" launch --name launch_ps --clock "" --data "$data"
refuse "blank fall list" high --name high_ps --rise "$rise" --fall "   "
refuse "missing data list" launch --name launch_ps --clock "$late"
refuse "list given twice" launch --name launch_ps --clock "$late" --data "$data" --data "$data"
refuse "option of the other mode" high --name high_ps --clock "$rise" --fall "$fall"
refuse "empty name" high --name "" --rise "$rise" --fall "$fall"
refuse "unknown mode" width --name high_ps --rise "$rise" --fall "$fall"

if [ "$failures" -ne 0 ]; then
    echo "test_launch: $failures failed"
    exit 1
fi
echo "test_launch: all passed"
