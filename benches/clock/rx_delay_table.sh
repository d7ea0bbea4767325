#!/bin/bash
# Receive delay against phase code
# usage: benches/clock/rx_delay_table.sh DIR
set -euo pipefail

dir=${1:?usage: rx_delay_table.sh DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/common.sh"
refuse_settings rx_delay_table RX_DELAY_TMAX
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
if ! grep -q -i "^\.subckt rx_phase_interpolator i q out code0 code1 code2 code3 code4 code5 code6 rst " "$SIGNOFF_NETLIST"; then
    echo "rx_delay_table: no rx_phase_interpolator with seven code bits and rst in $SIGNOFF_NETLIST" >&2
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

# Hold every code for two periods and start three codes ahead of code 0. The crossing of a code held for one
# period still moved with the code before by up to 0.8 ps at ss_hot, which bent single steps by as much. With
# the interpolator's reset in place, one period still read every code but the first of a quadrant 0.3 to 0.6
# ps late at tt, because the weights change only 45 ps before arm A rises for the measured edge, and the
# mixing nodes still carry the old code's share of arm B from the period before. The last code of each
# quadrant is measured in the second of three periods and the first code of a quadrant in the last of four,
# because the arms change their phase in between. The code edges take 20 ps, because one run with 10 ps edges
# stopped at a code change with a time step too small.
settle=2e-9 hold=2 edge=20e-12 tmax=${RX_DELAY_TMAX:-3e-12} lead_in=3
echo "rx_delay_table: codes 0 to 127 in steps of $stride, $lead_in codes ahead, settle $settle s, $hold periods a code"

# Tie any duty trim pins of the slicer clock buffer to the middle code of the trim.
sclk_ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "slicer_clock_buffer" {on = 1; for (k = 3; k <= NF; k++) print $k; next}
                  on && $1 == "+" {for (k = 2; k <= NF; k++) print $k; next} {on = 0}' "$SIGNOFF_NETLIST")
if [ -z "$sclk_ports" ]; then
    echo "rx_delay_table: slicer_clock_buffer is not in $SIGNOFF_NETLIST" >&2
    exit 1
fi
duty_bits=$(echo "$sclk_ports" | grep -c "^duty[0-9]*$" || true)
sclk_line="Xsclk"
for port in $sclk_ports; do
    case $port in
        in) sclk_line="$sclk_line far_b" ;;
        clk | clkb) sclk_line="$sclk_line s$port" ;;
        rck0 | rck0b | rck1 | rck1b | vdd) sclk_line="$sclk_line $port" ;;
        vss) sclk_line="$sclk_line 0" ;;
        duty[0-9]*)
            if [ "${port#duty}" -eq $((duty_bits - 1)) ]; then sclk_line="$sclk_line vdd"; else sclk_line="$sclk_line 0"; fi ;;
        *) echo "rx_delay_table: slicer_clock_buffer has a port '$port' that this script cannot drive" >&2; exit 1 ;;
    esac
done
sclk_line="$sclk_line slicer_clock_buffer"
[ "$duty_bits" -eq 0 ] || echo "rx_delay_table: slicer clock buffer duty trim at its middle code"

# The spine and slicer clock run holds code 0 until the slicer clock buffer divider has settled.
mkdir -p "$dir/spine"
write_spiceinit "$dir/spine"
ln -sf "$dir/header.spice" "$dir/spine/header.spice"
ln -sf "$dir/cells.spice" "$dir/spine/cells.spice"
{
    for b in 0 1 2 3 4 5 6; do echo "Vc$b code$b 0 0"; done
    printf ".csparam loads=1\n.csparam tstop=3e-9\n.csparam tmax=%g\n" $tmax
} > "$dir/spine/rx_codes.spice"
sed "s/^Xsclk .*/$sclk_line/" "$root/benches/clock/rx_delay.sp" > "$dir/spine/rx_delay.sp"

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
read -r armphase lead < <(awk '$1 == "rx_phase_arm_s" {print $2, $3}' "$dir/spine/rx_delay.out")
if ! awk -v a="${armphase:-x}" -v l="${lead:-x}" 'BEGIN {exit !(a + 0 >= 0 && a + 0 < 250e-12 && l + 0 > 0 && l + 0 < 250e-12)}'; then
    echo "rx_delay_table: no arm timing from the spine run ('${armphase:-}' '${lead:-}')" >&2
    exit 1
fi

# Change the weight bits 205 ps after arm A of the current quadrant rises, when arms A and B are both low and
# the weights do not move the mixing nodes. The rise that a code is measured on is then decided before the
# next change, also at ss_hot, where it comes about 175 ps after arm A. At a quadrant change every unit then
# sits on arm A, and the quadrant bits follow 265 ps later, when the old and the new arm A are both low. The
# arms stay high for only 111 ps at ss_hot, so their common high time is too short for the change. Changed
# together with the weights, the quadrant bits gave the units the new phase of arm B for a moment and the
# comparator missed an edge. The changes move 62.5 ps later at every quadrant change.
awk -v stride=$stride -v lead_in=$lead_in -v settle=$settle -v hold=$hold -v edge=$edge -v tmax=$tmax \
    -v armphase=$armphase -v lead=$lead -v late=265e-12 'function floor(x) { return x == int(x) ? x : (x < 0 ? int(x) - 1 : int(x)) }
BEGIN {
    period = 250e-12
    measured = 128 / stride
    count = lead_in + measured
    for (j = 0; j <= count + 1; j++) {
        code[j] = (128 + (j - lead_in) * stride) % 128
        quadrant[j] = floor((j - lead_in) * stride / 32)
    }
    start = settle
    for (j = 1; j <= count; j++) {
        change[j] = start + armphase + 62.5e-12 * quadrant[j - 1] + 205e-12
        start += (hold + 2 * (quadrant[j] != quadrant[j - 1]) + (quadrant[j + 1] != quadrant[j])) * period
    }
    for (b = 0; b < 7; b++) {
        old = int(code[0] / 2^b) % 2
        line = "Vc" b " code" b " 0 PWL(0 {" old "*vdd}"
        for (j = 1; j <= count; j++) {
            new = int(code[j] / 2^b) % 2
            if (old != new)
                line = line sprintf(" %.6e {%d*vdd} %.6e {%d*vdd}", change[j] + late * (b >= 5), old, change[j] + late * (b >= 5) + edge, new)
            old = new
        }
        print line ")"
    }
    printf ".csparam loads=0\n.csparam stride=%d\n.csparam nmeasured=%d\n.csparam leadin=%d\n.csparam hold=%d\n", stride, measured, lead_in, hold
    printf ".csparam tarm0=%g\n.csparam tlead=%g\n.csparam tsettle=%g\n", armphase, lead, settle
    printf ".csparam tstop=%g\n.csparam tmax=%g\n", start + armphase + 62.5e-12 * quadrant[count] + 600e-12, tmax
}' > "$dir/rx_codes.spice"

echo "rx_delay_table: running the code sweep in $dir"
run_deck "$dir"
echo "rx_delay_table: both runs took $(( $(date +%s) - start )) s"

# unwrap the delays and write the table
{
    grep "^rx_phase_" "$dir/rx_delay.out" | grep -v "^rx_phase_done"
    grep -E "^rx_phase_(spine|iq_s)" "$dir/spine/rx_delay.out"
} > "$dir/rx_edges.txt"
"$tool" "$dir/rx_edges.txt" "$dir/rx_delay.txt" > "$dir/rx_phase.txt"
grep -v "^code" "$dir/rx_phase.txt"
echo "rx_delay_table: wrote $dir/rx_delay.txt"
