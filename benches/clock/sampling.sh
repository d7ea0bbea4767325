#!/bin/bash
# Sampling clock high time over mismatch
# usage: benches/clock/sampling.sh DIR
set -euo pipefail

dir=${1:?usage: sampling.sh DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/common.sh"
decks=$root/benches/clock
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
tool=$build/bin/clock_sampling

# Mismatch goes on every device of the slicer clock buffer and on the interpolator devices that set its
# crossing, its comparator devices named Ncmp.
buffer_devices='^N'
comparator_devices='^Ncmp'
sigma_mv=25
seeds=24
settle=3e-9
tmax=6e-12

# check the corner settings
for name in SIGNOFF_HEADER SIGNOFF_NETLIST; do
    if [ -z "${!name:-}" ]; then
        echo "sampling: $name is not set" >&2
        exit 1
    fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$tool"; do
    if [ ! -e "$file" ]; then
        echo "sampling: $file is missing" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ]; then
    echo "sampling: PDK_ROOT is not set" >&2
    exit 1
fi
for cell in rx_phase_interpolator slicer_clock_buffer slicer_clock_tap_load strongarm_slicer rx_retimer; do
    if ! grep -q -i "^\.subckt $cell " "$SIGNOFF_NETLIST"; then
        echo "sampling: $cell is not in $SIGNOFF_NETLIST" >&2
        exit 1
    fi
done
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
write_spiceinit "$dir"
[ "$SIGNOFF_HEADER" -ef "$dir/header.spice" ] || ln -sf "$SIGNOFF_HEADER" "$dir/header.spice"
log=$dir/sampling.log
: > "$log"

# print a subcircuit's ports, continuation lines joined
ports() {
    awk -v cell="$1" '
        tolower($1) == ".subckt" && tolower($2) == cell {on = 1; for (k = 3; k <= NF; k++) if ($k !~ /=/) print $k; next}
        on && /^\+/ {for (k = 2; k <= NF; k++) if ($k !~ /=/) print $k; next}
        on {exit}' "$SIGNOFF_NETLIST"
}

# check the buffer's trim pins
buffer_ports=$(ports slicer_clock_buffer | tr '\n' ' ')
if [ "$buffer_ports" != "in clk clkb rck0 rck0b rck1 rck1b duty0 duty1 duty2 duty3 vdd vss " ]; then
    echo "sampling: slicer_clock_buffer has ports '$buffer_ports', not the 4-bit trim this bench drives" >&2
    exit 1
fi

# place the interpolator, with its reset if it has one
phase_ports=$(ports rx_phase_interpolator)
comparator=$comparator_devices
if ! echo "$phase_ports" | grep -qx rst; then
    echo "sampling: rx_phase_interpolator has no rst port" >&2
    exit 1
fi
code_bits=$(echo "$phase_ports" | grep -c '^code[0-9]$' || true)
if [ "$code_bits" -lt 6 ]; then
    echo "sampling: rx_phase_interpolator has $code_bits code bits" >&2
    exit 1
fi
phase_line="Xphase"
for port in $phase_ports; do
    case $port in
        i|q|vdd|code[0-9]|rst) phase_line+=" $port" ;;
        out) phase_line+=" spine" ;;
        vss) phase_line+=" 0" ;;
        *) echo "sampling: rx_phase_interpolator port '$port' is not known to this bench" >&2; exit 1 ;;
    esac
done
phase_line+=" rx_phase_interpolator"

# The middle of a quadrant has the slowest crossing slope and its end the fastest.
quadrant=$(( (1 << code_bits) / 4 ))
codes="mid:$(( quadrant / 2 )) end:0"
echo "sampling: interpolator with $code_bits code bits, codes $codes, comparator devices matching '$comparator'" | tee -a "$log"

# Copy the netlist with a threshold shift parameter on each mismatched device, and list their fins.
awk -v buffer="$buffer_devices" -v comparator="$comparator" -v list="$dir/devices.txt" '
    tolower($1) == ".subckt" {cell = tolower($2)}
    tolower($1) == ".ends" {cell = ""}
    {
        pattern = cell == "slicer_clock_buffer" ? buffer : cell == "rx_phase_interpolator" ? comparator : ""
        name = cell == "slicer_clock_buffer" ? "xsclk" : "xphase"
        if (pattern != "" && $1 ~ pattern && $1 ~ /^[Nn]/) {
            fins = ""
            for (k = 2; k <= NF; k++) if ($k ~ /^nfin=/) fins = substr($k, 6)
            if (fins !~ /^[0-9]+$/) {print "sampling: no whole nfin on " $1 > "/dev/stderr"; exit 1}
            count++
            print name "." tolower($1), fins > list
            sub(/ \$ /, " delvtrand={dvt" count "} $ ")
            if ($0 !~ /delvtrand/) $0 = $0 " delvtrand={dvt" count "}"
        }
        print
    }
    END {if (count == 0) {print "sampling: no device matched" > "/dev/stderr"; exit 1}}' "$SIGNOFF_NETLIST" > "$dir/cells.spice"
buffer_count=$(grep -c '^xsclk\.' "$dir/devices.txt" || true)
comparator_count=$(grep -c '^xphase\.' "$dir/devices.txt" || true)
if [ "$buffer_count" -eq 0 ] || [ "$comparator_count" -eq 0 ]; then
    echo "sampling: $buffer_count buffer and $comparator_count comparator devices matched, both must match" >&2
    exit 1
fi
echo "sampling: mismatch delvtrand with sigma = $sigma_mv mV/sqrt(nfin) on $buffer_count buffer and $comparator_count comparator devices, $seeds seeds" | tee -a "$log"

# run one deck and stop on any simulator error
run_deck() {
    local name=$1
    if ! (cd "$dir" && ngspice -b "$name.sp" > "$name.out" 2> "$name.err"); then
        tail -5 "$dir/$name.err" >&2
        echo "sampling: ngspice failed on $name" >&2
        exit 1
    fi
    if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find" "$dir/$name.out" "$dir/$name.err"; then
        grep -i -E "^error|fatal|aborted|timestep too small|could not find" "$dir/$name.out" "$dir/$name.err" | head -5 >&2
        echo "sampling: errors in $name" >&2
        exit 1
    fi
}

# read one echoed value, failing when it is missing or not a number
value() {
    local file=$1 name=$2 text
    text=$(awk -v n="$name" '$1 == n {print $2; exit}' "$dir/$file.out")
    if ! [[ $text =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || awk -v x="$text" 'BEGIN {exit !(x + 0 <= 0)}'; then
        echo "sampling: $name missing or not a time in $file ('$text')" >&2
        exit 1
    fi
    echo "$text"
}

# measure the slicer and retimer clock pins at this corner
slicer_line="Xslicer"
for port in $(ports strongarm_slicer); do
    case $port in
        clk) slicer_line+=" ck" ;; in|ref) slicer_line+=" level" ;; vdd) slicer_line+=" vdd" ;;
        q|qb) slicer_line+=" open_$port" ;; *) slicer_line+=" 0" ;;
    esac
done
retimer_line="Xretimer"
for port in $(ports rx_retimer); do
    case $port in
        ck) retimer_line+=" rck" ;; vdd) retimer_line+=" vdd" ;; q*) retimer_line+=" open_$port" ;; *) retimer_line+=" 0" ;;
    esac
done
printf '%s strongarm_slicer\n%s rx_retimer\n' "$slicer_line" "$retimer_line" > "$dir/pins_setup.spice"
cp "$decks/sampling_pins.sp" "$dir/pins.sp"
echo "sampling: running the pin deck" | tee -a "$log"
start=$(date +%s)
run_deck pins
slicer_pin=$(value pins sampling_slicer_pin_f)
retimer_pin=$(value pins sampling_retimer_pin_f)
echo "sampling: slicer clock pin $slicer_pin F, retimer clock pin $retimer_pin F" | tee -a "$log"

# write a deck's settings, nominal or from a snapshot
setup() {
    local code=$1 start=$2 phase=$3 file=$4
    {
        echo ".param cslicer=$slicer_pin cretimer=$retimer_pin phase=$phase"
        echo "$phase_line"
        for (( bit = 0; bit < code_bits; bit++ )); do
            echo "Vcode$bit code$bit 0 {$(( (code >> bit) & 1 ))*vdd}"
        done
        echo "Vduty0 duty0 0 0"
        echo "Vduty1 duty1 0 0"
        echo "Vduty2 duty2 0 0"
        echo "Vduty3 duty3 0 {vdd}"
        awk '{printf ".param dvt%d=0\n", NR}' "$dir/devices.txt"
        if [ "$start" = nominal ]; then

            # Hold the reset through the first nanosecond. The RC-CR's first limiters start on one side,
            # because the operating point fails at ss_cold and ff_cold with them at their trip points.
            echo "Vrst rst 0 PWL(0 {vdd} 1n {vdd} 1.01n 0)"
            echo ".ic v(xquad.q1)=0 v(xquad.i1)=0"
        else
            echo "Vrst rst 0 0"
            cat "$dir/snapshot_$label.spice"
        fi
    } > "$dir/$file"
}

# run each phase code, nominal first and then the seeds from its snapshot
edges=$dir/edges.txt
: > "$edges"
for entry in $codes; do
    label=${entry%%:*} code=${entry#*:}

    # settle the nominal path and keep its state from the last two periods
    setup "$code" nominal 0 "setup_nominal_$label.spice"
    sed "s|@SETUP@|setup_nominal_$label.spice|" "$decks/sampling_path.sp" > "$dir/nominal_$label.sp"
    printf '.csparam tstop=%g\n.csparam tsave=%g\n.csparam tmax=%g\n.csparam tmeasure=%g\n' \
        "$(awk -v s=$settle 'BEGIN {print s + 0.7e-9}')" "$settle" "$tmax" "$(awk -v s=$settle 'BEGIN {print s + 0.02e-9}')" \
        >> "$dir/nominal_$label.sp"
    cat "$decks/sampling_nominal.sp" >> "$dir/nominal_$label.sp"
    echo "sampling: running $label code $code, nominal" | tee -a "$log"
    run_deck "nominal_$label"
    grep -q "^sampling_nominal_done" "$dir/nominal_$label.out" || { echo "sampling: nominal_$label did not finish" >&2; exit 1; }
    awk -v l="$label" '$1 == "sampling_nominal" {print "nominal", l, $2, $3}' "$dir/nominal_$label.out" >> "$edges"
    rise=$(value "nominal_$label" sampling_rise_s)
    fall=$(value "nominal_$label" sampling_fall_s)
    cross=$(value "nominal_$label" sampling_cross_s)

    # Start the seed runs 15 ps before the crossing, with every node at its nominal voltage there and the
    # forwarded clock's phase carried over.
    at=$(awk -v c="$cross" 'BEGIN {printf "%.6e", c - 15e-12}')
    awk -v t="$at" '
        NR == 1 {for (k = 1; k <= NF; k++) name[k] = $k; next}
        $1 <= t {for (k = 1; k <= NF; k++) before[k] = $k; next}
        {
            if (!(1 in before)) exit
            w = (t - before[1]) / ($1 - before[1])
            for (k = 2; k <= NF; k++)
                if (name[k] !~ /#|^time$|^(vdd|src|rst|duty[0-3]|code[0-9])$/ && name[k] != "")
                    printf ".ic v(%s)=%.9g\n", name[k], before[k] + w * ($k - before[k])
            found = 1
            exit
        }
        END {if (!found) {print "sampling: snapshot time not in the saved window" > "/dev/stderr"; exit 1}}' \
        "$dir/snapshot.txt" > "$dir/snapshot_$label.spice"
    echo "sampling: snapshot of $(wc -l < "$dir/snapshot_$label.spice") nodes at $at s" >> "$log"
    rm -f "$dir/snapshot.txt"
    phase=$(awk -v t="$at" 'BEGIN {x = 360 * 4e9 * t; printf "%.6f", x - 360 * int(x / 360)}')
    look=$(awk -v r="$rise" -v t="$at" 'BEGIN {printf "%.6e", r - t - 40e-12}')
    run=$(awk -v f="$fall" -v t="$at" 'BEGIN {printf "%.6e", f - t + 40e-12}')

    # draw the seeds and write the trial deck
    setup "$code" snapshot "$phase" "setup_seeds_$label.spice"
    {
        sed "s|@SETUP@|setup_seeds_$label.spice|" "$decks/sampling_path.sp"
        printf '.csparam trun=%s\n.csparam tlook=%s\n.csparam tmax=%g\n' "$run" "$look" "$tmax"
        awk '/^\*@TRIAL/ {exit} {print}' "$decks/sampling_seeds.sp"
    } > "$dir/seeds_$label.sp"
    trial=$(awk '/^\*@TRIAL/ {on = 1; next} /^\*@END/ {on = 0} on' "$decks/sampling_seeds.sp")
    search=$(awk '/^\*@SEARCH/ {on = 1; next} /^\*@END/ && on {on = 0} on' "$decks/sampling_seeds.sp")
    {
        echo "let seed = 0"
        for nominal_code in 0 15 8; do
            echo "let code = $nominal_code"
            echo "$trial"
        done
        echo "let step = (high[15] - high[0])/15"
        for (( seed = 1; seed <= seeds; seed++ )); do
            "$tool" draw --seed "$seed" --sigma-mv "$sigma_mv" "$dir/devices.txt" > "$dir/draw_$seed.txt"
            awk -v s="$seed" '{print "sampling: seed", s, $1, $2, "fins", $3 * 1e3, "mV"}' "$dir/draw_$seed.txt" >> "$log"
            awk '{printf "alterparam dvt%d = %s\n", NR, $3}' "$dir/draw_$seed.txt"
            echo "reset"
            echo "let seed = $seed"
            echo "let index = 0"
            echo "while index < 16"
            echo "  let high[index] = -1"
            echo "  let index = index + 1"
            echo "end"
            echo "$search" | awk -v body="$trial" '/^\*@RUN/ {print body; next} {print}'
        done
        awk 'f; /^\*@END/ {n++} n == 2 && !f {f = 1}' "$decks/sampling_seeds.sp"
    } >> "$dir/seeds_$label.sp"
    echo "sampling: running $label code $code, nominal trim ends and $seeds seeds" | tee -a "$log"
    run_deck "seeds_$label"
    count=$(awk '$1 == "sampling_trials" {print $2}' "$dir/seeds_$label.out")
    [ -n "$count" ] || { echo "sampling: seeds_$label did not finish" >&2; exit 1; }
    awk -v l="$label" '
        $1 == "sampling_trial" && $2 == 0 && ($3 == 0 || $3 == 15) {print "span", l, $3, $4, $5}
        $1 == "sampling_trial" && $2 > 0 {print "trial", l, $2, $3, $4, $5}' "$dir/seeds_$label.out" >> "$edges"
    echo "sampling: $label code $code took $count trials" | tee -a "$log"
done
echo "sampling: runs took $(( $(date +%s) - start )) s" | tee -a "$log"

# judge the high times, the per-seed table goes to the log
"$tool" high --seeds "$seeds" "$edges" > "$dir/sampling.txt"
cat "$dir/sampling.txt" >> "$log"
grep " = " "$dir/sampling.txt"
