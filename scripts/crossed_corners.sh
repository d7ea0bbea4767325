#!/bin/bash
# Crossed-corner runs
set -uo pipefail

config=benches/crossed_corners.toml
out=${CROSSED_OUT:-build/crossed}
jobs=${JOBS:-8}
benches=${CROSSED_BENCHES:-"dac slicer driver clock model"}
corners=${CROSSED_CORNERS:-"ss_cold_fast_rc ss_hot_fast_rc ff_hot_low ff_hot_low_slow_rc ff_cold_slow_rc"}

mkdir -p "$out"

# one bench at one corner, one ngspice thread
run_one() {
    local bench=$1 corner=$2 dir=$out/$1/$2
    rm -rf "$dir"
    mkdir -p "$out/$bench"
    signoff sim "$config" "$bench" --corner "$corner" --at wire_scale=1 --out "$dir" -j 1 > "$dir.log" 2>&1
    echo "crossed: $bench at $corner exit $? ($(grep -c '^row .*, met' "$dir.log") rows met," \
        "$(grep -c '^row ' "$dir.log") judged)"
}
export -f run_one
export config out

# run every pair
for bench in $benches; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run_one "$0" "$1"'

# Collect the judged rows. The doubled-wire rows are left out, because --at runs them with single wires.
status=0
for bench in $benches; do
    for corner in $corners; do
        log=$out/$bench/$corner.log
        if ! grep -q '^row ' "$log" 2>/dev/null; then
            echo "$bench $corner: no row judged, see $log"
            status=1
            continue
        fi
        grep '^row ' "$log" | grep -v '^row [a-z0-9_]*_wire2x,' | sed "s/^/$bench $corner: /"
    done
done | tee "$out/summary.txt"
grep -q ': no row judged' "$out/summary.txt" && status=1

# count the verdicts, and fail on any row not met
met=$(grep -c ', met on' "$out/summary.txt")
missed=$(grep -c ', missed on' "$out/summary.txt")
unmeasured=$(grep -c ', not measured' "$out/summary.txt")
judged=$(grep -c ': row ' "$out/summary.txt")
echo "crossed: $met rows met, $missed missed, $unmeasured not measured (summary in $out/summary.txt)"
if [ $((met + missed + unmeasured)) -ne "$judged" ]; then
    echo "crossed: $judged rows judged, but only $((met + missed + unmeasured)) verdicts read"
    status=1
fi
[ "$missed" -eq 0 ] && [ "$unmeasured" -eq 0 ] || status=1
exit $status
