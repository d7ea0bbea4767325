#!/bin/bash
# Transmit clock bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/common.sh"
refuse_settings clock
decks=$root/benches/clock
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
bin=$build/bin

# check the corner settings
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP \
            SIGNOFF_RES_SCALE SIGNOFF_CAP_SCALE SIGNOFF_WIRE_SCALE; do
    if [ -z "${!name:-}" ]; then
        echo "clock: $name is not set" >&2
        exit 1
    fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$bin/clock_jitter_sum" "$bin/clock_quadrature" "$bin/clock_alternation" \
            "$bin/clock_launch"; do
    if [ ! -e "$file" ]; then
        echo "clock: $file is missing" >&2
        exit 1
    fi
done
work=$SIGNOFF_DIR
mkdir -p "$work"
echo "clock: corner $SIGNOFF_CORNER, vdd $SIGNOFF_VDD V, $SIGNOFF_TEMP C, wire scale $SIGNOFF_WIRE_SCALE, in $work"

# load the device model with one thread
if [ -z "${PDK_ROOT:-}" ]; then
    echo "clock: PDK_ROOT is not set" >&2
    exit 1
fi
write_spiceinit "$work"
if ! grep -q "num_threads=1" "$work/.spiceinit"; then
    echo "clock: $work/.spiceinit does not set one thread" >&2
    exit 1
fi

# count the CPU time of every run
ticks=$(getconf CLK_TCK)
children_cpu() { awk '{ print $16 + $17 }' /proc/$$/stat; }
start_cpu=$(children_cpu)

# load every phase with the clock pins of the lane's four mux4 blocks
loads=$decks/mux_loads_mux4.sp

# check the cells of the mux loads and of the replica deck's drivers
for cell in mux4 driver_slice driver_trim; do
    if ! grep -q -i "^\.subckt $cell " "$SIGNOFF_NETLIST"; then
        echo "clock: $cell is not in $SIGNOFF_NETLIST" >&2
        exit 1
    fi
done

# fill in a deck template
make_deck() {
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@LOADS@|$loads|" \
        -e "s|@LEVEL@|$root/circuits/tx_lane.sp|" "$@"
}

# run one deck and stop on any simulator error
run_deck() {
    local name=$1
    echo "clock: running $name"
    if ! (cd "$work" && ngspice -b "$name.sp" > "$name.out" 2> "$name.err"); then
        tail -5 "$work/$name.err" >&2
        echo "clock: ngspice failed on $name" >&2
        exit 1
    fi
    if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find" "$work/$name.out" "$work/$name.err"; then
        grep -i -E "^error|fatal|aborted|timestep too small|could not find" "$work/$name.out" "$work/$name.err" | head -5 >&2
        echo "clock: errors in $name" >&2
        exit 1
    fi
}

# read one measure, failing when it is missing or not a number
measure() {
    local file=$1 name=$2 value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3; exit}' "$work/$file.out")
    if ! [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "clock: measure $name missing or not a number in $file ('$value')" >&2
        exit 1
    fi
    echo "$value"
}

# run the path at nominal supply and 10 mV either side
step=0.01
make_deck "$decks/path_body.sp" "$decks/path_control.sp" > "$work/path_nominal.sp"
make_deck "$decks/path_body.sp" "$decks/path_control.sp" | sed "s/^\.param dvdd=0$/.param dvdd=-$step/" > "$work/path_low.sp"
make_deck "$decks/path_body.sp" "$decks/path_control.sp" | sed "s/^\.param dvdd=0$/.param dvdd=$step/" > "$work/path_high.sp"
grep -q "^.param dvdd=-$step$" "$work/path_low.sp" && grep -q "^.param dvdd=$step$" "$work/path_high.sp" || {
    echo "clock: supply step not placed in the path decks" >&2
    exit 1
}
for name in path_nominal path_low path_high; do run_deck "$name"; done

# measure the mux4 pin charge and find the crossing points, then run the per-stage noise there
make_deck "$decks/pin.sp" > "$work/pin.sp"
run_deck pin
pin_cap=$(measure pin pin_cap)
make_deck "$decks/bias.sp" | fill_tx_bias measure path_nominal > "$work/bias.sp"
run_deck bias
echo "clock: noise bias far-end common mode $(measure bias far_cm) V, amplifier common mode $(measure bias amp_cm) V," \
    "first inverters $(measure bias inv_hold) V, output stage $(measure bias output_hold) V," \
    "chain inputs $(measure bias mid_bias) V and $(measure bias out_bias) V, mux4 ck0 pins $pin_cap F"
make_deck "$decks/noise.sp" | fill_tx_noise measure path_nominal bias pin > "$work/noise.sp"
if grep -q "@[A-Z_]*@" "$work/noise.sp"; then
    echo "clock: unfilled levels in noise.sp" >&2
    exit 1
fi
run_deck noise
grep -q "^noise_done" "$work/noise.out" || { echo "clock: noise deck did not finish" >&2; exit 1; }

# Compare each held converter stage's nodes with their crossing level in the nominal transient.
held_levels=""
for stage in amp inv out; do
    held=$(awk -v n="held_$stage" '$1 == n && $2 == "=" {print $3, $4; exit}' "$work/noise.out")
    rise=$(measure path_nominal "level_${stage}_r")
    fall=$(measure path_nominal "level_${stage}_f")
    held_levels+="converter_$stage $held $rise $fall"$'\n'
done
printf "%s" "$held_levels" | hold_offset_mv | sed 's/^converter_/clock: converter_/'

# Each stage counts only its own devices, by instance path in the noise deck.
declare -A own=(
    [buffer_line]='x(bufi|lineip|linein)\.[a-z0-9]+'
    [converter_amp]='xconvs\.(nip|nin|rtail|nloadp|nloadn|ncrossp|ncrossn)'
    [converter_inverter]='xconvv\.(ndown1p|ndown1n|nup1p|nup1n)'
    [converter_output]='xconvo\.(ndown2p|ndown2n|nup2p|nup2n|nkeepdownp|nkeepdownn|nkeepupp|nkeepupn)'
    [chain_first]='xchaina\.(ndown1|nup1)'
    [chain_second]='xchainb\.(ndown2|nup2)'
)
declare -A node=(
    [buffer_line]=far [converter_amp]=amp [converter_inverter]=inv
    [converter_output]=out [chain_first]=mid [chain_second]=pin
)
declare -A before=(
    [buffer_line]=in [converter_amp]=far [converter_inverter]=amp
    [converter_output]=inv [chain_first]=out [chain_second]=mid
)
stages="buffer_line converter_amp converter_inverter converter_output chain_first chain_second"

# write the jitter table
table=$work/jitter_table.txt
{
    echo "supply_step_v $step"
    echo "supply_rms_v 0.002"
} > "$table"
for stage in $stages; do
    devices=$(awk -v s="$stage" '/^noise_stage /{on = ($2 == s); next} on' "$work/noise.out" |
        grep -E "^onoise_total_[nr]\.${own[$stage]} = " | awk '{print "noise_v", $3}' || true)
    if [ -z "$devices" ]; then
        echo "clock: no device noise found for $stage" >&2
        exit 1
    fi
    here=${node[$stage]} last=${before[$stage]}
    slew_rise=$(measure path_nominal "slew_${here}_r")
    slew_fall=$(measure path_nominal "slew_${here}_f")
    {
        echo "stage $stage"
        echo "$devices"
        echo "slew_rise_v_per_s $slew_rise"
        echo "slew_fall_v_per_s $slew_fall"
    } >> "$table"
    for edge in r f; do
        word=$([ $edge = r ] && echo rise || echo fall)
        for run in low high; do
            end=$(measure "path_$run" "cross_${here}_$edge")
            start=$(measure "path_$run" "cross_${last}_$edge")
            awk -v w="$word" -v r="$run" -v a="$end" -v b="$start" 'BEGIN {printf "delay_%s_%s_s %.6e\n", w, r, a - b}' >> "$table"
        done
    done
done
echo "clock: per-stage jitter, each stage biased at its crossing, noise from 1 MHz to 100 GHz"
"$bin/clock_jitter_sum" "$table" | tee "$work/jitter.txt"

# write the phase edges
edges=$work/edges.txt
echo "period_s 500e-12" > "$edges"
for phase in ck0 ck90 ck180 ck270; do
    rise=$(measure path_nominal "${phase}_rise")
    fall=$(measure path_nominal "${phase}_fall")
    printf "%s_rise_s %s\n%s_fall_s %s\n" "$phase" "$rise" "$phase" "$fall" >> "$edges"
done
echo "clock: quadrature at the mux clock pins, no mismatch"
"$bin/clock_quadrature" "$edges" | tee "$work/quadrature.txt"

# run the replica muxes and the data path on the replica converters and chains
make_deck "$decks/replica.sp" > "$work/replica.sp"
run_deck replica

# write the replica pin edges and the mux output edges
spacing=$work/replica_edges.txt
echo "clock_period_s 250e-12" > "$spacing"
for k in 1 2 3; do
    for name in ck0_rise ck180_rise ck90_fall ck270_fall; do
        value=$(measure replica "${name}_$k")
        echo "${name}_s $value" >> "$spacing"
    done
done
for k in 1 2 3 4 5; do
    for name in mux_rise mux_fall; do
        value=$(measure replica "${name}_$k")
        echo "${name}_s $value" >> "$spacing"
    done
done
echo "clock: replica spacing at its mux pins and alternation of its mux output, no mismatch"
"$bin/clock_alternation" "$spacing" | tee "$work/alternation.txt"

# collect the launch edges at both driver pins and the mux output edges
declare -A edges=()
for name in fwd_rise fwd_fall data_rise data_fall mux_rise mux_fall data_mux_rise data_mux_fall; do
    for k in 1 2 3 4 5; do
        value=$(measure replica "${name}_$k")
        edges[$name]+=" $value"
    done
done

# Pair each clock pin edge with every data pin edge within half a clock period of it. An edge near
# the start of the window can lack its partner on the other pin, so it is left out.
echo "clock: forwarded clock pin less data pin at mid-swing, and mux high times on the MSB plane"
for edge in rise fall; do
    "$bin/clock_launch" launch --name "replica_launch_${edge}_ps" --clock "${edges[fwd_$edge]}" --data "${edges[data_$edge]}"
done

# average the high time from each rise to the next fall
"$bin/clock_launch" high --name replica_mux_high_ps --rise "${edges[mux_rise]}" --fall "${edges[mux_fall]}"
"$bin/clock_launch" high --name data_mux_high_ps --rise "${edges[data_mux_rise]}" --fall "${edges[data_mux_fall]}"

# print the buffer figures
swing=$(measure path_nominal far_swing)
rise=$(measure path_nominal far_rise)
fall=$(measure path_nominal far_fall)
pin_rise=$(measure path_nominal pin_rise)
pin_fall=$(measure path_nominal pin_fall)
current=$(measure path_nominal supply_current)
awk -v s="$swing" -v r="$rise" -v f="$fall" -v pr="$pin_rise" -v pf="$pin_fall" -v i="$current" -v v="$SIGNOFF_VDD" 'BEGIN {
    printf "cml_swing_mv = %.2f\n", s * 1e3
    printf "cml_edge_ps = %.2f\n", (r > f ? r : f) * 1e12
    printf "pin_edge_ps = %.2f\n", (pr > pf ? pr : pf) * 1e12
    printf "clock_supply_power_mw = %.3f\n", (i < 0 ? -i : i) * v * 1e3
}'
# sweep the receive phase interpolator over its 128 codes
echo "clock: receive phase sweep"
if ! RX_DELAY_STRIDE=1 bash "$decks/rx_delay_table.sh" "$work/rx" > "$work/rx_delay_table.log" 2>&1; then
    tail -5 "$work/rx_delay_table.log" >&2
    echo "clock: receive phase sweep failed" >&2
    exit 1
fi
for name in rx_delay_code0_ps rx_phase_range_ps rx_phase_step_max_ps rx_phase_step_min_ps rx_phase_reversals \
            rx_spine_edge_ps rx_clk_duty_error_ps rx_iq_spacing_ps; do
    value=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3; exit}' "$work/rx/rx_phase.txt")
    if ! [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "clock: measure $name missing or not a number in the receive sweep ('$value')" >&2
        exit 1
    fi
    echo "$name = $value"
done
MUX_REPLICA_RISE="${edges[mux_rise]}" MUX_REPLICA_FALL="${edges[mux_fall]}" bash "$decks/mux.sh"
bash "$decks/sampling.sh" "$work/sampling"
awk -v a="$start_cpu" -v b="$(children_cpu)" -v t="$ticks" 'BEGIN { printf "cpu_seconds = %.0f\n", (b - a) / t }'
echo "clock: done"
