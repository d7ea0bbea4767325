#!/bin/bash
# Driver bench
set -euo pipefail

root=$(pwd)
source "$root/benches/common.sh"
build=${BUILD:-build}
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD; do
    if [ -z "${!name:-}" ]; then
        echo "driver: $name is not set" >&2
        exit 2
    fi
done
for tool in unit_segments driver_figures; do
    if [ ! -x "$build/bin/$tool" ]; then
        echo "driver: $build/bin/$tool is missing, run make first" >&2
        exit 2
    fi
done

work=$SIGNOFF_DIR
mkdir -p "$work"
level=$root/circuits/tx_lane.sp
echo "driver: corner $SIGNOFF_CORNER, vdd $SIGNOFF_VDD, work in $work"

# start ngspice with one thread and the kit model
write_spiceinit "$work"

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

# count the unit-equivalents
"$build/bin/unit_segments" "$level" "$root/circuits/driver_slice.sp" tx_driver > "$work/segments.txt"
echo "driver: segments counted"

# static levels with the post tap off
rm -f "$work/levels.txt"
fill -e "s|@LEVELS@|levels.txt|" benches/driver/levels.sp > "$work/levels.sp"
simulate levels.sp levels.log
echo "driver: static levels done"

# de-emphasis at every post code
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
    fill "${args[@]}" -e "s|@WAVE@|wave_$tag.txt|" benches/driver/deemphasis.sp > "$work/deemphasis_$tag.sp"
    simulate "deemphasis_$tag.sp" "deemphasis_$tag.log"
    waves+=("$work/wave_$tag.txt")
    echo "driver: post code $code done"
done

# print the figures
cat "$work/segments.txt"
"$build/bin/driver_figures" "$work/levels.txt" 50e-12 125e-12 "${waves[@]}"
