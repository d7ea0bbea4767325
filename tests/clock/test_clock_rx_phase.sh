#!/bin/bash
# Receive phase sweep tests
set -uo pipefail

bin=$1 cases=$2
tool=$bin/clock_rx_phase
failures=0
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# check one figure against its known value
expect() {
    local input=$1 name=$2 want=$3 output got
    if ! output=$("$tool" "$cases/$input" 2>&1); then
        echo "FAIL $input: exited non-zero"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    got=$(echo "$output" | awk -v n="$name" '$1 == n && $2 == "=" {print $3}')
    if [ -z "$got" ]; then
        echo "FAIL $input: no $name"; failures=$((failures + 1)); return
    fi
    if awk -v g="$got" -v w="$want" 'BEGIN {d = g - w; if (d < 0) d = -d; exit !(d <= 0.0015)}'; then
        echo "pass $input: $name = $got"
    else
        echo "FAIL $input: $name = $got, expected $want"; failures=$((failures + 1))
    fi
}

# check that a bad input is refused
refuse() {
    local input=$1 output
    if output=$("$tool" "$cases/$input" "$scratch/refused.txt" 2>&1); then
        echo "FAIL $input: accepted"; failures=$((failures + 1))
    else
        echo "pass $input: refused ($(echo "$output" | head -1))"
    fi
}

# check that a figure is left out
absent() {
    local input=$1 name=$2 output
    if ! output=$("$tool" "$cases/$input" 2>&1); then
        echo "FAIL $input: exited non-zero"; failures=$((failures + 1)); return
    fi
    if echo "$output" | grep -q "^$name = "; then
        echo "FAIL $input: $name printed"; failures=$((failures + 1))
    else
        echo "pass $input: no $name"
    fi
}

echo "test_clock_rx_phase: even steps"
expect clock_rx_phase_ideal.txt rx_delay_code0_ps 300
# i a few ps ahead of the pad, as at ff_cold, gives the same code-0 delay
expect clock_rx_phase_i_leads_pad.txt rx_delay_code0_ps 300
expect clock_rx_phase_ideal.txt rx_phase_range_ps 248.047
expect clock_rx_phase_ideal.txt rx_phase_step_max_ps 1.953
expect clock_rx_phase_ideal.txt rx_phase_reversals 0
expect clock_rx_phase_ideal.txt rx_spine_edge_ps 33
expect clock_rx_phase_ideal.txt rx_clk_duty_error_ps -3

echo "test_clock_rx_phase: uneven steps, worst values early and late"
expect clock_rx_phase_uneven.txt rx_phase_step_max_ps 6.953
expect clock_rx_phase_uneven.txt rx_phase_step_min_ps -4.047
expect clock_rx_phase_uneven.txt rx_phase_reversals 1
expect clock_rx_phase_uneven.txt rx_spine_edge_ps 35
expect clock_rx_phase_uneven.txt rx_clk_duty_error_ps -7
expect clock_rx_phase_late_duty.txt rx_clk_duty_error_ps 8

echo "test_clock_rx_phase: i and q spacing, worst edge on the fall and on the rise"
expect clock_rx_phase_ideal.txt rx_iq_rise_ps 62
expect clock_rx_phase_ideal.txt rx_iq_fall_ps 63.2
expect clock_rx_phase_ideal.txt rx_iq_spacing_ps 63.2
expect clock_rx_phase_late_duty.txt rx_iq_spacing_ps 61

echo "test_clock_rx_phase: code 0 measured again at the end"
expect clock_rx_phase_wrap.txt rx_phase_step_max_ps 3.953
expect clock_rx_phase_wrap.txt rx_phase_wrap_drift_ps 2
expect clock_rx_phase_wrap.txt rx_phase_range_ps 248.047

echo "test_clock_rx_phase: an edge on the pad edge"
expect clock_rx_phase_on_pad.txt rx_delay_code0_ps 309.99
expect clock_rx_phase_on_pad.txt rx_phase_step_max_ps 1.953
expect clock_rx_phase_on_pad.txt rx_phase_reversals 0

echo "test_clock_rx_phase: every fourth code"
expect clock_rx_phase_stride4.txt rx_phase_codes_measured 32
expect clock_rx_phase_stride4.txt rx_delay_code0_ps 300
absent clock_rx_phase_stride4.txt rx_phase_step_max_ps
absent clock_rx_phase_stride4.txt rx_phase_reversals
if "$tool" "$cases/clock_rx_phase_stride4.txt" "$scratch/stride4.txt" > /dev/null 2>&1 &&
   [ "$(grep -c -v '^#' "$scratch/stride4.txt")" -eq 128 ] &&
   grep -q "^# measured codes 0 to 124 in steps of 4" "$scratch/stride4.txt" &&
   awk '$1 == 34 {exit !($2 > 3.66901e-10 && $2 < 3.66911e-10)}' "$scratch/stride4.txt" &&
   awk '$1 == 127 {exit !($2 > 5.48042e-10 && $2 < 5.48052e-10)}' "$scratch/stride4.txt"; then
    echo "pass stride4 table: 128 rows, code 34 at 366.906 ps, code 127 at 548.047 ps"
else
    echo "FAIL stride4 table"; failures=$((failures + 1))
fi

echo "test_clock_rx_phase: model table"
if "$tool" "$cases/clock_rx_phase_ideal.txt" "$scratch/rx_delay.txt" > /dev/null 2>&1 &&
   [ "$(grep -c -v '^#' "$scratch/rx_delay.txt")" -eq 128 ] &&
   ! grep -q "interpolated" "$scratch/rx_delay.txt" &&
   awk '$1 == 127 {exit !($2 > 5.48042e-10 && $2 < 5.48052e-10)}' "$scratch/rx_delay.txt"; then
    echo "pass table: 128 rows, code 127 at 548.047 ps"
else
    echo "FAIL table"; failures=$((failures + 1))
fi

echo "test_clock_rx_phase: bad input"
refuse clock_rx_phase_missing.txt
refuse clock_rx_phase_twice.txt
refuse clock_rx_phase_garbled.txt
refuse clock_rx_phase_no_chain.txt
refuse clock_rx_phase_chain_order.txt
refuse clock_rx_phase_chain_mismatch.txt
refuse clock_rx_phase_long_delay.txt
refuse clock_rx_phase_unknown.txt
refuse clock_rx_phase_no_wrap.txt
refuse clock_rx_phase_no_spine.txt
refuse clock_rx_phase_spine_order.txt
refuse clock_rx_phase_spine_drift.txt
refuse clock_rx_phase_no_iq.txt
refuse clock_rx_phase_iq_order.txt
refuse clock_rx_phase_stride_gap.txt
refuse clock_rx_phase_stride_off.txt
refuse clock_rx_phase_empty.txt
refuse clock_rx_phase_no_such_file.txt

if [ "$failures" -ne 0 ]; then
    echo "test_clock_rx_phase: $failures failed"
    exit 1
fi
echo "test_clock_rx_phase: all passed"
