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
    1|2|4|8|16) ;;
    *) echo "rx_delay_table: RX_DELAY_STRIDE must be 1, 2, 4, 8 or 16, not '$stride'" >&2; exit 1 ;;
esac

# Hold code 0 through start-up, and every other measured code for two periods. Each quadrant's first code,
# and code 0 again at the end, is held 2 ns longer, because entering a quadrant moves the arm phases while
# the weighting switches change and kicks the AC coupling, which recovers with a time constant near 0.7 ns.
# A step limit of 3 ps moves every delay by about 0.25 ps against 2 ps, the same for every code.
settle=4e-9 slot=500e-12 extra=2e-9 edge=10e-12 tmax=3e-12
if [ "$stride" -gt 1 ]; then
    slot=500e-12 extra=1e-9
fi
echo "rx_delay_table: every ${stride}th code of 64, settle $settle s, hold $slot s, quadrant starts $extra s longer"

# write the code schedule
awk -v stride=$stride -v settle=$settle -v slot=$slot -v extra=$extra -v edge=$edge -v tmax=$tmax 'BEGIN {
    measured = 64 / stride
    for (b = 0; b < 6; b++) {
        line = "Vc" b " code" b " 0 PWL(0 0"
        old = 0
        for (n = 1; n <= measured; n++) {
            k = (n * stride) % 64
            new = int(k / 2^b) % 2
            start = settle + (n - 1) * slot + extra * int((n - 1) * stride / 16)
            if (old != new)
                line = line sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", start, old, start + edge, new)
            old = new
        }
        print line ")"
    }
    printf ".csparam loads=0\n.csparam stride=%d\n.csparam nmeasured=%d\n", stride, measured
    printf ".csparam tsettle=%g\n.csparam tslot=%g\n.csparam textra=%g\n", settle, slot, extra
    printf ".csparam tstop=%g\n.csparam tmax=%g\n", settle + measured * slot + (64 / 16) * extra + 250e-12, tmax
}' > "$dir/rx_codes.spice"

# The spine and slicer clock run holds code 0 until the slicer clock buffer divider has settled.
mkdir -p "$dir/spine"
write_spiceinit "$dir/spine"
ln -sf "$dir/header.spice" "$dir/spine/header.spice"
ln -sf "$dir/cells.spice" "$dir/spine/cells.spice"
{
    for b in 0 1 2 3 4 5; do echo "Vc$b code$b 0 0"; done
    printf ".csparam loads=1\n.csparam tstop=2.75e-9\n.csparam tmax=%g\n" $tmax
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

# run the spine, then the sweep
start=$(date +%s)
echo "rx_delay_table: running the spine and slicer clock at code 0"
run_deck "$dir/spine"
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
