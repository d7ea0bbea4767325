#!/bin/bash
# Mux edge jitter and replica high time
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/common.sh"
decks=$root/benches/clock
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
bin=$build/bin

# check the corner settings and what the clock bench hands over
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER PDK_ROOT MUX_REPLICA_RISE MUX_REPLICA_FALL; do
    if [ -z "${!name:-}" ]; then
        echo "mux: $name is not set" >&2
        exit 1
    fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$bin/clock_mux_edges" "$bin/clock_launch"; do
    if [ ! -e "$file" ]; then
        echo "mux: $file is missing" >&2
        exit 1
    fi
done
for cell in mux4 driver_slice driver_trim BUFx2_ASAP7_75t_L; do
    if ! grep -q -i "^\.subckt $cell " "$SIGNOFF_NETLIST"; then
        echo "mux: $cell is not in $SIGNOFF_NETLIST" >&2
        exit 1
    fi
done
work=$SIGNOFF_DIR/mux
mkdir -p "$work"
write_spiceinit "$work"
echo "mux: corner $SIGNOFF_CORNER, in $work"

# Measure words 2 to 17. The first ck0 rise after 1 ns opens slot 0 of word 2 at every corner, and
# seed 117 gives every slot at least three rising and three falling edges in those 64 symbols.
first=2
measured=16
words=$((first + measured + 1))

# draw PRBS7 (x^7 + x^6 + 1) for the words, changing every 500 ps from -400 ps
bits=$(awk -v n=$((4 * words)) 'BEGIN {
    state = 117
    for (k = 0; k < n; k++) {
        bit = (int(state / 64) + int(state / 32)) % 2
        state = (state * 2) % 128 + bit
        printf "%d ", bit
    }
}')
read -r -a bit <<< "$bits"

# Write one PWL source for each data pin, with 20 ps edges. Word 0 is held from the start, because the
# replica deck's edges after 1 ns agree with those after 2.5 ns within 0.001 ps from the same start.
sources=$work/sources.sp
: > "$sources"
for pin in 0 1 2 3; do
    level=${bit[$pin]}
    line="Vstim$pin stim$pin 0 pwl(0 {vdd*$level}"
    for ((word = 1; word < words; word++)); do
        start=$((500 * word - 400))
        next=${bit[$((4 * word + pin))]}
        line+=" ${start}p {vdd*$level} $((start + 20))p {vdd*$next}"
        level=$next
    done
    echo "$line)" >> "$sources"
done

# count the edges from the transition into word 2 on
rises=0 falls=0
for ((symbol = 4 * first; symbol < 4 * (first + measured); symbol++)); do
    if [ "${bit[$symbol]}" -gt "${bit[$((symbol - 1))]}" ]; then rises=$((rises + 1)); fi
    if [ "${bit[$symbol]}" -lt "${bit[$((symbol - 1))]}" ]; then falls=$((falls + 1)); fi
done
measures=$work/measures.sp
: > "$measures"
for ((k = 1; k <= rises; k++)); do
    echo "meas tran rise_$k when v(xmux.msb)=\$&half td=\$&slot0_open rise=$k" >> "$measures"
done
for ((k = 1; k <= falls; k++)); do
    echo "meas tran fall_$k when v(xmux.msb)=\$&half td=\$&slot0_open fall=$k" >> "$measures"
done
echo "mux: $((4 * measured)) PRBS symbols on the MSB mux, $rises rising and $falls falling edges"

# fill in the deck, stopping after the last measured word
stop=$((700 + 500 * (first + measured - 1)))p
sed -e "s|@LEVEL@|$root/circuits/tx_lane.sp|" -e "/@SOURCES@/{r $sources" -e "d}" "$decks/mux_prbs_loads.sp" > "$work/loads.sp"
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@LOADS@|$work/loads.sp|" "$decks/path_body.sp" > "$work/mux_prbs.sp"
sed -e "s|@STOP@|$stop|" -e "/@MEASURES@/{r $measures" -e "d}" "$decks/mux_prbs_control.sp" >> "$work/mux_prbs.sp"

# run the deck and stop on any simulator error
echo "mux: running mux_prbs to $stop"
if ! (cd "$work" && ngspice -b mux_prbs.sp > mux_prbs.out 2> mux_prbs.err); then
    tail -5 "$work/mux_prbs.err" >&2
    echo "mux: ngspice failed on mux_prbs" >&2
    exit 1
fi
if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find" "$work/mux_prbs.out" "$work/mux_prbs.err"; then
    grep -i -E "^error|fatal|aborted|timestep too small|could not find" "$work/mux_prbs.out" "$work/mux_prbs.err" | head -5 >&2
    echo "mux: errors in mux_prbs" >&2
    exit 1
fi

# read one measure, failing when it is missing or not a number
measure() {
    local name=$1 value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3; exit}' "$work/mux_prbs.out")
    if ! [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "mux: measure $name missing or not a number ('$value')" >&2
        exit 1
    fi
    echo "$value"
}

# write the edges for the jitter tool
edges=$work/edges.txt
opening=$(measure slot0_open)
printf "unit_interval_s 125e-12\nslot0_open_s %s\n" "$opening" > "$edges"
for ((k = 1; k <= rises; k++)); do
    value=$(measure "rise_$k")
    echo "rise_s $value" >> "$edges"
done
for ((k = 1; k <= falls; k++)); do
    value=$(measure "fall_$k")
    echo "fall_s $value" >> "$edges"
done
echo "mux: edge jitter of the MSB mux output, each slot and direction about its own mean"
"$bin/clock_mux_edges" "$edges" | tee "$work/jitter.txt"

# take the replica's high time from the edges the clock bench handed over
echo "mux: high time of the replica mux output with 1010"
"$bin/clock_launch" high --name mux_high_time_ps --rise "$MUX_REPLICA_RISE" --fall "$MUX_REPLICA_FALL"
