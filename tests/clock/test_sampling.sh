#!/bin/bash
# Sampling clock tool tests
set -uo pipefail

bin=$1 cases=$2
tool=$bin/clock_sampling
failures=0

# stop when the tool is not built
if [ ! -x "$tool" ]; then
    echo "test_sampling: $tool is missing"
    exit 1
fi

# check one figure of the high mode against its known value
expect() {
    local input=$1 seeds=$2 name=$3 want=$4 output got
    if ! output=$("$tool" high --seeds "$seeds" "$cases/$input" 2>&1); then
        echo "FAIL $input: exited non-zero"; echo "$output" | sed 's/^/  /'; failures=$((failures + 1)); return
    fi
    got=$(echo "$output" | awk -v n="$name" '$1 == n && $2 == "=" {print $3}')
    if [ "$got" = "$want" ]; then
        echo "pass $input: $name = $got"
    else
        echo "FAIL $input: $name = '$got', expected $want"; failures=$((failures + 1))
    fi
}

# check that a bad input is refused by the tool's own error exit, with nothing on stdout
refuse() {
    local label=$1 output status
    shift
    output=$("$tool" "$@" 2> /dev/null)
    status=$?
    if [ $status -eq 0 ]; then
        echo "FAIL $label: accepted"; failures=$((failures + 1))
    elif [ $status -ne 1 ] && [ $status -ne 2 ]; then
        echo "FAIL $label: exit $status"; failures=$((failures + 1))
    elif [ -n "$output" ]; then
        echo "FAIL $label: printed '$(echo "$output" | head -1)' while failing"; failures=$((failures + 1))
    else
        echo "pass $label: refused"
    fi
}

echo "test_sampling: high times with known answers"
expect clock_sampling_known.txt 2 sampling_high_time_mid_ps 125.000
expect clock_sampling_known.txt 2 sampling_high_time_end_ps 123.000
expect clock_sampling_known.txt 2 sampling_high_time_ps 123.000
expect clock_sampling_known.txt 2 sampling_high_time_worst_mid_ps 124.600
expect clock_sampling_known.txt 2 sampling_high_time_worst_end_ps 126.900
expect clock_sampling_known.txt 2 sampling_high_time_worst_ps 126.900

echo "test_sampling: the worst seed and code in either order, short and long"
expect clock_sampling_short_first.txt 2 sampling_high_time_worst_ps 119.000
expect clock_sampling_short_first.txt 2 sampling_high_time_ps 126.200
expect clock_sampling_long_first.txt 2 sampling_high_time_worst_ps 131.000
expect clock_sampling_long_first.txt 2 sampling_high_time_ps 123.800

echo "test_sampling: uneven trim steps, the nearer code past half a mean step"
expect clock_sampling_uneven.txt 2 sampling_high_time_worst_mid_ps 125.300

echo "test_sampling: bad edge files"
refuse "trim search stopped short" high --seeds 1 "$cases/clock_sampling_unsettled.txt"
refuse "trim search stopped within half a step, far side not measured" high --seeds 1 "$cases/clock_sampling_half_step.txt"
refuse "garbled time" high --seeds 1 "$cases/clock_sampling_garbled.txt"
refuse "no nominal periods" high --seeds 1 "$cases/clock_sampling_no_nominal.txt"
refuse "no trim span" high --seeds 1 "$cases/clock_sampling_no_span.txt"
refuse "trim that shortens the high time" high --seeds 1 "$cases/clock_sampling_span_reversed.txt"
refuse "trim code out of range" high --seeds 1 "$cases/clock_sampling_trim_range.txt"
refuse "fall before rise" high --seeds 1 "$cases/clock_sampling_fall_first.txt"
refuse "trim code measured twice" high --seeds 1 "$cases/clock_sampling_trim_twice.txt"
refuse "fewer seeds than asked" high --seeds 24 "$cases/clock_sampling_known.txt"
refuse "missing file" high --seeds 2 "$cases/clock_sampling_none.txt"
refuse "no seed count" high "$cases/clock_sampling_known.txt"

echo "test_sampling: threshold draws"
first=$("$tool" draw --seed 3 --sigma-mv 25 "$cases/clock_sampling_devices.txt")
again=$("$tool" draw --seed 3 --sigma-mv 25 "$cases/clock_sampling_devices.txt")
other=$("$tool" draw --seed 4 --sigma-mv 25 "$cases/clock_sampling_devices.txt")
if [ -n "$first" ] && [ "$first" = "$again" ] && [ "$first" != "$other" ]; then
    echo "pass draw: a seed repeats its draw and another seed does not"
else
    echo "FAIL draw: seed 3 twice and seed 4 gave '$first', '$again', '$other'"; failures=$((failures + 1))
fi
if [ "$(echo "$first" | awk '{print $1, $2}' | tr '\n' ' ')" = "xphase.nk1pp 16 xsclk.nip 4 xsclk.nu0p 1 " ]; then
    echo "pass draw: every device in order with its fins"
else
    echo "FAIL draw: devices out of order or missing"; failures=$((failures + 1))
fi

# Draw 4000 shifts for 1-fin and 4-fin devices. Their spread must be 25 and 12.5 mV within 6 %, which
# catches a missing square root or a factor of two.
list=$(mktemp)
for k in $(seq 1 4000); do echo "one$k 1"; echo "four$k 4"; done > "$list"
"$tool" draw --seed 11 --sigma-mv 25 "$list" | awk '
    { fins[$2]++; sum[$2] += $3; square[$2] += $3 * $3 }
    END {
        bad = 0
        for (f in fins) {
            mean = sum[f] / fins[f]
            sd = sqrt(square[f] / fins[f] - mean * mean) * 1e3
            want = 25 / sqrt(f)
            printf "draw: %d fins, mean %.3f mV, sigma %.3f mV against %.3f mV\n", f, mean * 1e3, sd, want
            if (sd < 0.94 * want || sd > 1.06 * want || mean * 1e3 > 0.1 * want || mean * 1e3 < -0.1 * want) bad = 1
        }
        exit bad || length(fins) != 2
    }' && echo "pass draw: spread scales with one over the root of the fins" || {
    echo "FAIL draw: spread or mean off"; failures=$((failures + 1)); }
rm -f "$list"

echo "test_sampling: bad device lists"
refuse "garbled fins" draw --seed 3 --sigma-mv 25 "$cases/clock_sampling_devices_garbled.txt"
refuse "device listed twice" draw --seed 3 --sigma-mv 25 "$cases/clock_sampling_devices_twice.txt"
refuse "zero fins" draw --seed 3 --sigma-mv 25 "$cases/clock_sampling_devices_zero.txt"
refuse "missing device list" draw --seed 3 --sigma-mv 25 "$cases/clock_sampling_no_devices.txt"
refuse "no sigma" draw --seed 3 "$cases/clock_sampling_devices.txt"
refuse "negative sigma" draw --seed 3 --sigma-mv -25 "$cases/clock_sampling_devices.txt"

if [ $failures -ne 0 ]; then
    echo "test_sampling: $failures failed"
    exit 1
fi
echo "test_sampling: all passed"
