#!/bin/bash
# Clock measurement tool tests
set -uo pipefail

bin=$1 cases=$2
failures=0

# check one figure against its known value
expect() {
    local tool=$1 input=$2 name=$3 want=$4 tolerance=$5 output got
    if ! output=$("$bin/$tool" "$cases/$input" 2>&1); then
        echo "FAIL $tool $input: exited non-zero"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    got=$(echo "$output" | awk -v n="$name" '$1 == n && $2 == "=" {print $3}')
    if [ -z "$got" ]; then
        echo "FAIL $tool $input: no $name"; failures=$((failures + 1)); return
    fi
    if awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN {d = g - w; if (d < 0) d = -d; exit !(d <= t)}'; then
        echo "pass $tool $input: $name = $got"
    else
        echo "FAIL $tool $input: $name = $got, expected $want"; failures=$((failures + 1))
    fi
}

# check that a bad input is refused
refuse() {
    local tool=$1 input=$2 output
    output=$("$bin/$tool" "$cases/$input" 2>&1)
    local status=$?

    # refuse only by the tool's own error exits, so a missing binary (127) fails
    if [ $status -eq 0 ]; then
        echo "FAIL $tool $input: accepted"; failures=$((failures + 1))
    elif [ $status -ne 1 ] && [ $status -ne 2 ]; then
        echo "FAIL $tool $input: exit $status ($(echo "$output" | head -1))"; failures=$((failures + 1))
    else
        echo "pass $tool $input: refused ($(echo "$output" | head -1))"
    fi
}

echo "test_clock_tools: jitter sum"
expect clock_jitter_sum clock_jitter_known.txt rj_ps 0.5 0.0005
expect clock_jitter_sum clock_jitter_known.txt supply_jitter_ps 0.28 0.0005
expect clock_jitter_sum clock_jitter_swapped.txt rj_ps 0.5 0.0005
expect clock_jitter_sum clock_jitter_swapped.txt supply_jitter_ps 0.28 0.0005
expect clock_jitter_sum clock_jitter_known.txt supply_noise_assumed_mv 2 0.0001
refuse clock_jitter_sum clock_jitter_missing_field.txt
refuse clock_jitter_sum clock_jitter_garbled.txt
refuse clock_jitter_sum clock_jitter_zero_slew.txt
refuse clock_jitter_sum clock_jitter_zero_noise.txt
refuse clock_jitter_sum clock_jitter_empty.txt
refuse clock_jitter_sum clock_jitter_no_such_file.txt
expect clock_jitter_sum clock_jitter_transient.txt rj_ps 0.51652 0.0005
expect clock_jitter_sum clock_jitter_transient.txt supply_jitter_ps 0.22 0.0005
refuse clock_jitter_sum clock_jitter_transient_few.txt
refuse clock_jitter_sum clock_jitter_transient_mixed.txt
refuse clock_jitter_sum clock_jitter_transient_garbled.txt
refuse clock_jitter_sum clock_jitter_transient_slew.txt
refuse clock_jitter_sum clock_jitter_transient_flat.txt

echo "test_clock_tools: quadrature"
expect clock_quadrature clock_quadrature_ideal.txt quadrature_nominal_ps 0 0.0005
expect clock_quadrature clock_quadrature_ideal.txt duty_error_ps 0 0.0005
expect clock_quadrature clock_quadrature_late_fall.txt quadrature_nominal_ps 3 0.0005
expect clock_quadrature clock_quadrature_late_fall.txt duty_error_ps 3 0.0005
expect clock_quadrature clock_quadrature_early_rise.txt quadrature_nominal_ps 2 0.0005
expect clock_quadrature clock_quadrature_early_rise.txt duty_error_ps 2 0.0005
expect clock_quadrature clock_quadrature_worst_first.txt quadrature_nominal_ps 2.5 0.0005
expect clock_quadrature clock_quadrature_worst_second.txt quadrature_nominal_ps 2.5 0.0005
refuse clock_quadrature clock_quadrature_swapped.txt
refuse clock_quadrature clock_quadrature_missing.txt
refuse clock_quadrature clock_quadrature_garbled.txt
refuse clock_quadrature clock_jitter_empty.txt
refuse clock_quadrature clock_quadrature_no_such_file.txt

if [ "$failures" -ne 0 ]; then
    echo "test_clock_tools: $failures failed"
    exit 1
fi
echo "test_clock_tools: all passed"
