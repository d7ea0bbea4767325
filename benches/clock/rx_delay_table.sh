#!/bin/bash
# Receive delay against phase code
# usage: benches/clock/rx_delay_table.sh DIR
set -euo pipefail

dir=${1:?usage: rx_delay_table.sh DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/common.sh"
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
tool=$build/bin/clock_rx_phase

# check the corner settings
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD; do
    if [ -z "${!name:-}" ]; then
        echo "rx_delay_table: $name is not set" >&2
        exit 1
    fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$tool"; do
    if [ ! -e "$file" ]; then
        echo "rx_delay_table: $file is missing" >&2
        exit 1
    fi
done
if ! grep -q -i "^\.subckt rx_phase_interpolator " "$SIGNOFF_NETLIST"; then
    echo "rx_delay_table: rx_phase_interpolator is not in $SIGNOFF_NETLIST" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "rx_delay_table: PDK_ROOT is not set" >&2
    exit 1
fi
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
write_spiceinit "$dir"
[ "$SIGNOFF_HEADER" -ef "$dir/header.spice" ] || ln -sf "$SIGNOFF_HEADER" "$dir/header.spice"
[ "$SIGNOFF_NETLIST" -ef "$dir/cells.spice" ] || ln -sf "$SIGNOFF_NETLIST" "$dir/cells.spice"

# check the stride
stride=${RX_DELAY_STRIDE:-1}
case $stride in
    1|2|4|8) ;;
    *) echo "rx_delay_table: RX_DELAY_STRIDE must be 1, 2, 4 or 8, not '$stride'" >&2; exit 1 ;;
esac

# Hold every code for two periods, and start three codes ahead of code 0. The AC coupling ahead of the
# comparator carries a lag from the codes before, which is then about the same for every measured code, where
# a code after a longer hold came out up to 0.6 ps early. A step limit of 3 ps moves every delay by about
# 0.27 ps against 2 ps and every step by at most 0.11 ps.
settle=4e-9 slot=500e-12 edge=10e-12 tmax=${RX_DELAY_TMAX:-3e-12} lead_in=3

# The mean of the mixed waves jumps where a quadrant starts, most at ss_hot, and the AC coupling takes about
# 2 ns to follow it, so each quadrant's first code is held 2 ns longer.
extra=2e-9

# A larger stride moves the mixed waves' mean four times as fast, which the AC coupling follows with a lag of
# several picoseconds. Hold such codes three periods and take 1 ns off the start instead.
if [ "$stride" -gt 1 ]; then
    settle=3e-9 slot=750e-12 lead_in=2 extra=0
fi
echo "rx_delay_table: codes 0 to 63 in steps of $stride, $lead_in codes ahead, settle $settle s, hold $slot s, quadrant starts $extra s longer"

# The spine and slicer clock run holds code 0 until the slicer clock buffer divider has settled.
mkdir -p "$dir/spine"
write_spiceinit "$dir/spine"
ln -sf "$dir/header.spice" "$dir/spine/header.spice"
ln -sf "$dir/cells.spice" "$dir/spine/cells.spice"
{
    for b in 0 1 2 3 4 5; do echo "Vc$b code$b 0 0"; done
    printf ".csparam loads=1\n.csparam tstop=3e-9\n.csparam tmax=%g\n" $tmax
} > "$dir/spine/rx_codes.spice"
cp "$root/benches/clock/rx_delay.sp" "$dir/spine/rx_delay.sp"

# drop the lane loads from the sweep
sed '/^\*+ lane loads/,/^\*- lane loads/d' "$root/benches/clock/rx_delay.sp" > "$dir/rx_delay.sp"
if grep -q "^Xsclk" "$dir/rx_delay.sp" || ! grep -q "^Xsclk" "$dir/spine/rx_delay.sp"; then
    echo "rx_delay_table: the lane load markers in rx_delay.sp are missing" >&2
    exit 1
fi

# run one deck and stop on any simulator error
run_deck() {
    local where=$1
    if ! (cd "$where" && ngspice -b rx_delay.sp > rx_delay.out 2> rx_delay.err); then
        tail -5 "$where/rx_delay.err" >&2
        echo "rx_delay_table: ngspice failed in $where" >&2
        exit 1
    fi
    if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find" "$where/rx_delay.out" "$where/rx_delay.err"; then
        grep -i -E "^error|fatal|aborted|timestep too small|could not find" "$where/rx_delay.out" "$where/rx_delay.err" | head -5 >&2
        echo "rx_delay_table: errors in $where/rx_delay.out" >&2
        exit 1
    fi
    grep -q "^rx_phase_done" "$where/rx_delay.out" || { echo "rx_delay_table: $where did not finish" >&2; exit 1; }
}

# run the spine first, since the schedule needs its arm timing
start=$(date +%s)
echo "rx_delay_table: running the spine and slicer clock at code 0"
run_deck "$dir/spine"
lead=$(awk '$1 == "rx_phase_arm_s" {print $2}' "$dir/spine/rx_delay.out")
if ! awk -v x="$lead" 'BEGIN {exit !(x + 0 > 0 && x + 0 < 250e-12)}'; then
    echo "rx_delay_table: no arm timing from the spine run ('$lead')" >&2
    exit 1
fi

# Change the code 62 ps after arm A of the current quadrant rises. Arm A and arm B are then at the same level
# while the weighting switches and the quadrant decode move, so a quadrant change does not kick the AC
# coupling (a kick took about 4 ns to decay below 0.2 ps). The change moves 62.5 ps later at every quadrant
# change.
phase=$(awk -v x="$lead" 'BEGIN {printf "%.6e", x + 62e-12}')
awk -v stride=$stride -v lead_in=$lead_in -v settle=$settle -v slot=$slot -v extra=$extra -v edge=$edge -v tmax=$tmax -v phase=$phase 'BEGIN {
    measured = 64 / stride
    count = lead_in + measured
    for (j = 0; j <= count; j++)
        code[j] = (64 + (j - lead_in) * stride) % 64
    entered = 0
    for (j = 1; j <= count; j++) {
        change[j] = settle + (j - 1) * slot + extra * entered + phase + 62.5e-12 * (entered + 3)
        if (int(code[j] / 16) != int(code[j - 1] / 16)) entered++
    }
    for (b = 0; b < 6; b++) {
        old = int(code[0] / 2^b) % 2
        line = "Vc" b " code" b " 0 PWL(0 {" old "*vdd}"
        for (j = 1; j <= count; j++) {
            new = int(code[j] / 2^b) % 2
            if (old != new)
                line = line sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", change[j], old, change[j] + edge, new)
            old = new
        }
        print line ")"
    }
    printf ".csparam loads=0\n.csparam stride=%d\n.csparam nmeasured=%d\n.csparam leadin=%d\n", stride, measured, lead_in
    printf ".csparam tphase=%g\n.csparam tsettle=%g\n.csparam tslot=%g\n.csparam textra=%g\n", phase, settle, slot, extra
    printf ".csparam tstop=%g\n.csparam tmax=%g\n", settle + count * slot + 5 * extra + phase + 62.5e-12 * 8 + 100e-12, tmax
}' > "$dir/rx_codes.spice"

echo "rx_delay_table: running the code sweep in $dir"
run_deck "$dir"
echo "rx_delay_table: both runs took $(( $(date +%s) - start )) s"

# unwrap the delays and write the table
{
    grep "^rx_phase_" "$dir/rx_delay.out" | grep -v "^rx_phase_done"
    grep "^rx_phase_spine" "$dir/spine/rx_delay.out"
} > "$dir/rx_edges.txt"
"$tool" "$dir/rx_edges.txt" "$dir/rx_delay.txt" > "$dir/rx_phase.txt"
grep -v "^code" "$dir/rx_phase.txt"
echo "rx_delay_table: wrote $dir/rx_delay.txt"
