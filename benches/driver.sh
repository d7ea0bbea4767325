#!/bin/bash
# Driver bench
set -euo pipefail

root=$(pwd)
source "$root/benches/common.sh"
refuse_settings driver
build=${BUILD:-build}
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD; do
    if [ -z "${!name:-}" ]; then
        echo "driver: $name is not set" >&2
        exit 2
    fi
done
for tool in unit_segments driver_figures driver_levels; do
    if [ ! -x "$build/bin/$tool" ]; then
        echo "driver: $build/bin/$tool is missing, run make first" >&2
        exit 2
    fi
done

work=$SIGNOFF_DIR
mkdir -p "$work"
level=$root/circuits/tx_lane.sp
echo "driver: corner $SIGNOFF_CORNER, vdd $SIGNOFF_VDD, work in $work"

# start ngspice with one thread and the kit model, and count the CPU time of every run
write_spiceinit "$work"
ticks=$(getconf CLK_TCK)
children_cpu() { awk '{ print $16 + $17 }' /proc/$$/stat; }
start_cpu=$(children_cpu)

# Run one deck in the work folder. ngspice can exit 0 after an aborted run, so the log is read too.
simulate() {
    local deck=$1 log=$2
    (cd "$work" && ngspice -b "$deck" > "$log" 2>&1) || {
        tail -20 "$work/$log" >&2
        echo "driver: ngspice failed on $deck" >&2
        exit 1
    }
    if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find" "$work/$log"; then
        grep -i -E "^error|fatal|aborted|timestep too small|could not find" "$work/$log" | head -5 >&2
        echo "driver: errors in $log" >&2
        exit 1
    fi
}

# fill in a deck template
fill() {
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@LEVEL@|$level|" \
        -e "s|@VDD@|$SIGNOFF_VDD|g" "$@"
}

# Start points for the level deck, for the slice instances given: the logic nodes at their rails,
# the pad at the ideal level, and each leg output 13.5 % of the way from its rail to the pad.
nodesets() {
    echo ".param level_guess={(2*msb_bit+lsb_bit)*vdd/6}"
    echo ".nodeset v(xdriver.core)={level_guess} v(pin)={level_guess} v(far)={level_guess}"
    local slice bit plane
    for slice in "$@"; do
        echo "+ v(xdriver.$slice.postb)={vdd}"
        for plane in msb lsb; do
            echo "+ v(xdriver.$slice.${plane}_in)={${plane}_bit*vdd} v(xdriver.$slice.${plane}_gate)={(1-${plane}_bit)*vdd}"
            echo "+ v(xdriver.$slice.${plane}_out)={${plane}_bit*(vdd-0.135*(vdd-level_guess))+(1-${plane}_bit)*0.135*level_guess}"
        done
    done
    echo "+ v(xdriver.xtrim.nmsb)={(1-msb_bit)*vdd} v(xdriver.xtrim.nlsb)={(1-lsb_bit)*vdd}"
    for bit in 0 1 2 3; do
        echo "+ v(xdriver.xtrim.wbar$bit)={(1-w$bit)*vdd} v(xdriver.xtrim.pbar$bit)={(1-p$bit)*vdd}"
        echo "+ v(xdriver.xtrim.wgate$bit)={(w$bit*(1-msb_bit)+(1-w$bit)*(1-lsb_bit))*vdd}"
    done
}

# control lines that solve the four levels at each pair of codes "weight pull"
points() {
    local out=$1
    shift
    for pair in "$@"; do
        local weight=${pair% *} pull=${pair#* }
        for bit in 0 1 2 3; do
            echo "alterparam w$bit=$(( (weight >> bit) & 1 ))"
            echo "alterparam p$bit=$(( (pull >> bit) & 1 ))"
        done
        for symbol in 0 1 2 3; do
            echo "alterparam msb_bit=$(( symbol >> 1 ))"
            echo "alterparam lsb_bit=$(( symbol & 1 ))"
            echo "reset"
            echo "op"
            echo "let volts = v(far)"
            echo "let amps = -i(vdd)"
            echo "echo \"$weight $pull $symbol \$&volts \$&amps\" >> $out"
            echo "destroy all"
        done
    done
}

# Write the level deck for a list of code pairs, on tx_driver ("full") or on the merged driver.
# The merged driver is the same circuit at DC, which the bench checks at code 8.
level_deck() {
    local deck=$1 out=$2 driver=$3
    shift 3
    points "$out" "$@" > "$work/points.inc"
    if [ "$driver" = full ]; then
        nodesets xmain $(printf "xpost%02d " $(seq 1 12)) > "$work/nodesets.inc"
        cell=tx_driver
    else
        nodesets xmain xpost > "$work/nodesets.inc"
        cell="tx_driver_merged post=0"
    fi
    fill benches/driver/levels.sp | sed -e "s|@DRIVER@|$cell|" -e "/@NODESET@/{r $work/nodesets.inc" -e "d}" \
        -e "/@POINTS@/{r $work/points.inc" -e "d}" > "$work/$deck"
}

# count the unit-equivalents
"$build/bin/unit_segments" "$level" "$root/circuits/driver_slice.sp" tx_driver > "$work/segments.txt"
echo "driver: segments counted"

# static levels of tx_driver at trim code 8
rm -f "$work/full_points.txt"
level_deck full_levels.sp full_points.txt full "8 8"
simulate full_levels.sp full_levels.log
echo "driver: static levels of tx_driver done"

# static levels at every code of each trim field with the other at 8
pairs=()
for code in $(seq 0 15); do
    pairs+=("$code 8")
done
for code in $(seq 0 15); do
    [ "$code" -ne 8 ] && pairs+=("8 $code")
done
rm -f "$work/level_points.txt"
level_deck levels.sp level_points.txt merged "${pairs[@]}"
simulate levels.sp levels.log
mkdir -p "$work/tables"
"$build/bin/driver_levels" table "$work/level_points.txt" "$work/tables/levels.txt"
cp "$work/tables/levels.txt" "$work/levels.txt"
echo "driver: static levels done at ${#pairs[@]} codes"

# de-emphasis at every post code, on the merged driver to save time
waves=()
for code in $(seq 0 12); do
    tag=$(printf "%02d" "$code")
    args=()
    for slice in $(seq 1 12); do
        value=0
        [ "$slice" -le "$code" ] && value=vdd
        args+=(-e "s|@P$(printf "%02d" "$slice")@|$value|")
    done
    rm -f "$work/wave_$tag.txt"
    fill "${args[@]}" -e "s|@WAVE@|wave_$tag.txt|" -e "s|@CODE@|$code|" benches/driver/deemphasis.sp > "$work/deemphasis_$tag.sp"
    simulate "deemphasis_$tag.sp" "deemphasis_$tag.log"
    waves+=("$work/wave_$tag.txt")
    echo "driver: post code $code done"
done

# print the figures, the pattern of the de-emphasis decks starting 150 ps before their runs
cat "$work/segments.txt"
pattern_start=-150e-12
"$build/bin/driver_figures" "$work/full_points.txt" $pattern_start 125e-12 "${waves[@]}"

# the merged drivers against tx_driver, at the lane's post code 4
fill benches/driver/merged_wave.sp > "$work/merged_wave.sp"
rm -f "$work/merged_wave.txt"
simulate merged_wave.sp merged_wave.log
"$build/bin/driver_levels" merged "$work/full_points.txt" "$work/level_points.txt" "$work/merged_wave.txt" \
    $pattern_start 125e-12
echo "driver: merged drivers compared"

# The logic's own level loop picks the trim code on the model, which takes the other tables of this
# corner from its own block runs. The level table is the one measured above. When the block runs or
# the loop fail, the bench exits non-zero after the figures above, and no rlm is printed.
model=$build/bin/gorva_model
[ -x "$model" ] || { echo "driver: $model is not built (make tools)" >&2; exit 1; }
echo "driver: block runs for the model's level loop"
MODEL_TABLES_ONLY="pulse dac slicer rx_delay jitter" RX_DELAY_STRIDE=4 \
    bash "$root/benches/model_tables.sh" "$work/tables" > "$work/tables.out" 2> "$work/tables.log" || {
    tail -5 "$work/tables.log" >&2
    echo "driver: the block runs for the model failed, so rlm is not measured" >&2
    exit 1
}
"$model" --level-loop --tables "$work/tables" > "$work/level_loop.txt" 2> "$work/level_loop.log" || {
    tail -5 "$work/level_loop.log" >&2
    echo "driver: the level loop failed, so rlm is not measured" >&2
    exit 1
}
chosen=$("$build/bin/driver_levels" code "$work/level_loop.txt") || {
    echo "driver: the level loop printed no trim code, so rlm is not measured" >&2
    exit 1
}
read -r weight pull <<< "$chosen"
echo "driver: level loop chose weight code $weight, pull code $pull"

# measure the levels of tx_driver at the chosen code
rm -f "$work/trimmed_points.txt"
level_deck trimmed.sp trimmed_points.txt full "$weight $pull"
simulate trimmed.sp trimmed.log
"$build/bin/driver_levels" rlm "$work/trimmed_points.txt" "$weight" "$pull"
awk -v a="$start_cpu" -v b="$(children_cpu)" -v t="$ticks" 'BEGIN { printf "cpu_seconds = %.0f\n", (b - a) / t }'
