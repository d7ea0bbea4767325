#!/bin/bash
# Model table command tests
set -uo pipefail

tool=$1 cases=$2
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
failures=0

# run the tool and expect success
accept() {
    local what=$1
    shift
    if "$tool" "$@" > "$out/stdout" 2> "$out/stderr"; then
        echo "pass $what"
    else
        echo "FAIL $what: refused ($(head -1 "$out/stderr"))"
        failures=$((failures + 1))
    fi
}

# run the tool and expect a refusal
refuse() {
    local what=$1
    shift
    if "$tool" "$@" > "$out/stdout" 2> "$out/stderr"; then
        echo "FAIL $what: accepted"
        failures=$((failures + 1))
    else
        echo "pass $what (refused: $(head -1 "$out/stderr"))"
    fi
}

# compare one field of a table row, or of a printed figure, with its known value
expect() {
    local what=$1 got=$2 want=$3 tolerance=$4
    if [ -n "$got" ] && awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t) }'; then
        echo "pass $what = $got"
    else
        echo "FAIL $what = '$got', expected $want"
        failures=$((failures + 1))
    fi
}
field() { awk -v key="$2" -v column="$3" '$1 !~ /^#/ && $1 == key { print $column; exit }' "$1"; }
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$out/stdout"; }

echo "test_cli: edges"
# Every run rises at 11 ps and falls 40 ps later. The MSB edges ramp over 10 ps up and 20 ps down,
# the LSB edges over 20 ps up and 10 ps down.
edge_args=(--vdd 0.7 --step 1e-12 --hold 40e-12 --fall-after 40e-12 --lsb "$cases/model_tables_edges_lsb.txt"
    --post "$cases/model_tables_edges_post.txt" --xtalk "$cases/model_tables_edges_xtalk.txt"
    --both "$cases/model_tables_edges_both.txt" --out "$out/pulse.txt" --note "first line")
accept "edge table" pulse --msb "$cases/model_tables_edges_msb.txt" "${edge_args[@]}"
expect "msb rise 5 ps after the launch" "$(field "$out/pulse.txt" 5.0000e-12 2)" 0.1 1e-6
expect "msb fall 5 ps after its start" "$(field "$out/pulse.txt" 5.0000e-12 3)" -0.05 1e-6
expect "lsb rise 5 ps after the launch" "$(field "$out/pulse.txt" 5.0000e-12 4)" 0.025 1e-6
expect "lsb fall 5 ps after its start" "$(field "$out/pulse.txt" 5.0000e-12 5)" -0.05 1e-6
expect "post rise 10 ps after the launch" "$(field "$out/pulse.txt" 1.0000e-11 6)" -0.005 1e-6
expect "post fall 10 ps after its start" "$(field "$out/pulse.txt" 1.0000e-11 7)" 0.0025 1e-6
expect "xtalk rise 10 ps after the launch" "$(field "$out/pulse.txt" 1.0000e-11 8)" -0.002 1e-6
expect "xtalk fall 30 ps after its start" "$(field "$out/pulse.txt" 3.0000e-11 9)" 0.002 1e-6
expect "msb at the launch" "$(field "$out/pulse.txt" 0.0000e+00 2)" 0 1e-9
expect "settled msb rise in mV" "$(figure edges_msb_rise_mv)" 200 1e-3
expect "settled lsb fall in mV" "$(figure edges_lsb_fall_mv)" -100 1e-3
expect "superposition error in mV" "$(figure superposition_error_mv)" 3.0 1e-3
expect "rows from 0 to 39 ps" "$(grep -c -v -E '^#|^time' "$out/pulse.txt")" 40 0
[ "$(head -1 "$out/pulse.txt")" = "# first line" ] && echo "pass note first" || {
    echo "FAIL note is not the first line"
    failures=$((failures + 1))
}
refuse "a fall 40 ps from its slot" pulse --msb "$cases/model_tables_edges_msb.txt" "${edge_args[@]/#40e-12/80e-12}"
refuse "run too short for the fall's hold" pulse --msb "$cases/model_tables_edges_short.txt" "${edge_args[@]}"
refuse "garbled run" pulse --msb "$cases/model_tables_edges_garbled.txt" "${edge_args[@]}"
refuse "input between the rails" pulse --msb "$cases/model_tables_edges_midrail.txt" "${edge_args[@]}"
refuse "MSB input falling first" pulse --msb "$cases/model_tables_edges_falling.txt" "${edge_args[@]}"
refuse "LSB input rising 25 ps after the MSB input" pulse --msb "$cases/model_tables_edges_msb.txt" \
    "${edge_args[@]/%edges_lsb.txt/edges_late.txt}"
refuse "missing run file" pulse --msb "$cases/model_tables_edges_nonexistent.txt" "${edge_args[@]}"
refuse "missing xtalk run" pulse --msb "$cases/model_tables_edges_msb.txt" --vdd 0.7 --step 1e-12 --hold 40e-12 \
    --fall-after 40e-12 --lsb "$cases/model_tables_edges_lsb.txt" --post "$cases/model_tables_edges_post.txt" \
    --out "$out/pulse.txt"
refuse "an option of the pulse form" pulse --msb "$cases/model_tables_edges_msb.txt" "${edge_args[@]}" --span 40e-12

echo "test_cli: DAC"
accept "every 8th code" dac --in "$cases/model_tables_dac_every8.txt" --out "$out/dac.txt"
expect "code 100" "$(field "$out/dac.txt" 100 2)" 0.1 1e-9
expect "code 511" "$(field "$out/dac.txt" 511 2)" 0.511 1e-9
expect "rows" "$(grep -c -v -E '^#|^code' "$out/dac.txt")" 512 0
refuse "codes out of order" dac --in "$cases/model_tables_dac_unordered.txt" --out "$out/dac.txt"
refuse "code 511 missing" dac --in "$cases/model_tables_dac_no511.txt" --out "$out/dac.txt"

echo "test_cli: slicer"
accept "two thresholds, nominal" slicer --in "$cases/model_tables_slicer_known.txt" --out "$out/slicer.txt"
expect "bottom step" "$(field "$out/slicer.txt" 5.830000e-02 2)" 3.0e-3 1e-9
expect "top step" "$(field "$out/slicer.txt" 2.917000e-01 2)" 2.5e-3 1e-9
expect "bottom offset at code 32" "$(field "$out/slicer.txt" 5.830000e-02 3)" 8.0e-3 1e-9
expect "top offset at code 32" "$(field "$out/slicer.txt" 2.917000e-01 3)" 10.0e-3 1e-9
expect "no sigma without seeds" "$(field "$out/slicer.txt" 2.917000e-01 4)" 0 0
accept "three seeds" slicer --in "$cases/model_tables_slicer_known.txt" --seeds "$cases/model_tables_slicer_seeds.txt" \
    --out "$out/slicer.txt"
expect "bottom sigma" "$(field "$out/slicer.txt" 5.830000e-02 4)" 4.0e-3 1e-9
expect "top sigma" "$(field "$out/slicer.txt" 2.917000e-01 4)" 10.0e-3 1e-9
refuse "seeds at one threshold" slicer --in "$cases/model_tables_slicer_known.txt" \
    --seeds "$cases/model_tables_slicer_seeds_one_threshold.txt" --out "$out/slicer.txt"
refuse "thresholds falling" slicer --in "$cases/model_tables_slicer_swapped.txt" --out "$out/slicer.txt"
refuse "trip point falling with the code" slicer --in "$cases/model_tables_slicer_reversed.txt" --out "$out/slicer.txt"
refuse "one threshold" slicer --in "$cases/model_tables_slicer_one.txt" --out "$out/slicer.txt"
refuse "the old sigma option" slicer --in "$cases/model_tables_slicer_known.txt" --sigma 5.59e-3 --out "$out/slicer.txt"

echo "test_cli: slicer clock"
accept "five rises" clock --in "$cases/model_tables_clock_known.txt"
expect "duty error" "$(figure sclk_duty_error_ps)" -5.25 1e-3
expect "period jitter" "$(figure sclk_period_jitter_ps)" 2.0 1e-3
refuse "falls before rises" clock --in "$cases/model_tables_clock_swapped.txt"
refuse "a negative time" clock --in "$cases/model_tables_clock_garbled.txt"
refuse "no edges" clock --in "$cases/model_tables_rx_delay_64.txt"

echo "test_cli: levels"
accept "two rows" levels --in "$cases/model_tables_levels_known.txt" --out "$out/levels.txt"
expect "level 3 at both 8" "$(figure level3_mv)" 323.594 1e-3
refuse "levels 1 and 2 swapped" levels --in "$cases/model_tables_levels_swapped.txt" --out "$out/levels.txt"
refuse "garbled level" levels --in "$cases/model_tables_levels_garbled.txt" --out "$out/levels.txt"
refuse "no row with both at 8" levels --in "$cases/model_tables_levels_no_neutral.txt" --out "$out/levels.txt"

echo "test_cli: receive delay"
accept "64 codes" rx-delay --codes 64 --in "$cases/model_tables_rx_delay_64.txt" --out "$out/rx_delay.txt"
expect "code 63" "$(field "$out/rx_delay.txt" 63 2)" 426e-12 1e-16
refuse "64 codes of a 128-code interpolator" rx-delay --codes 128 --in "$cases/model_tables_rx_delay_64.txt" \
    --out "$out/rx_delay.txt"
refuse "32 codes without --stretch" rx-delay --codes 64 --in "$cases/model_tables_rx_delay_32.txt" --out "$out/rx_delay.txt"
refuse "no code count" rx-delay --in "$cases/model_tables_rx_delay_64.txt" --out "$out/rx_delay.txt"
accept "32 codes stretched" rx-delay --stretch --codes 64 --in "$cases/model_tables_rx_delay_32.txt" --out "$out/rx_delay.txt"
expect "stretched code 63" "$(field "$out/rx_delay.txt" 63 2)" 424e-12 1e-16
refuse "delay not rising" rx-delay --codes 64 --in "$cases/model_tables_rx_delay_falling.txt" --out "$out/rx_delay.txt"
echo "test_cli: supply jitter"
accept "two stages" supply --in "$cases/model_tables_supply_known.txt" --step 0.01 --rms 0.002
expect "supply jitter" "$(awk '$1 == "supply_jitter_ps" { print $3 }' "$out/stdout")" 0.5 1e-6
refuse "garbled delay" supply --in "$cases/model_tables_supply_garbled.txt" --step 0.01 --rms 0.002
refuse "stages out of order" supply --in "$cases/model_tables_supply_unnumbered.txt" --step 0.01 --rms 0.002
refuse "no supply step" supply --in "$cases/model_tables_supply_known.txt" --rms 0.002
refuse "missing delay file" supply --in "$cases/model_tables_supply_nonexistent.txt" --step 0.01 --rms 0.002

refuse "unknown command" nothing --in "$cases/model_tables_rx_delay_64.txt" --out "$out/rx_delay.txt"

if [ $failures -ne 0 ]; then
    echo "test_cli: $failures failed"
    exit 1
fi
echo "test_cli: all passed"
