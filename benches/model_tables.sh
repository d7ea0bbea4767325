#!/bin/bash
# Model tables at one corner
# usage: bash benches/model_tables.sh [--random] DIR
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/common.sh"
refuse_settings model_tables MODEL_TABLES_DAC_EVERY MODEL_TABLES_SEEDS MODEL_TABLES_RX_TMAX
decks=$root/benches/model
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
tool=$build/bin/model_tables

fail() {
    echo "model_tables: $*" >&2
    exit 1
}

# The model bench asks for the random terms, the noise runs of both clock paths and the seeded slicers.
# The lane bench does not, because its transistor deck has no noise and no mismatch.
random=0
if [ "${1:-}" = --random ]; then
    random=1
    shift
fi

# check the corner settings
[ $# -eq 1 ] || fail "usage: bash benches/model_tables.sh [--random] DIR"
dir=$1
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/circuits/tx_lane.sp" "$root/channel/channel3.sp"; do
    [ -r "$file" ] || fail "cannot read $file"
done
[ -x "$tool" ] || fail "$tool is not built (make tools)"
[ $random = 0 ] || [ -x "$build/bin/clock_jitter_sum" ] || fail "$build/bin/clock_jitter_sum is not built (make tools)"
# MODEL_TABLES_ONLY names a subset of the tables while you work on one of them
tables=${MODEL_TABLES_ONLY:-pulse levels dac slicer rx_delay jitter}
wanted() { [[ " $tables " == *" $1 "* ]]; }

# check the cells of the wanted tables
cells="driver_slice pad termination"
wanted pulse && cells="$cells cml_clock_buffer clock_line c2c c2c_tap_load clock_chain mux4"
wanted dac && cells="$cells threshold_dac"
wanted slicer && cells="$cells strongarm_slicer"
if wanted rx_delay || wanted jitter; then
    cells="$cells clock_receiver rccr_quadrature rx_phase_interpolator clock_line slicer_clock_buffer slicer_clock_tap_load"
fi
wanted jitter && [ $random = 1 ] && cells="$cells cml_clock_buffer c2c_tap_load c2c clock_chain mux4 driver_trim"
for cell in $cells; do
    if ! grep -q -i "^\.subckt $cell " "$SIGNOFF_NETLIST"; then
        fail "$cell is not in $SIGNOFF_NETLIST"
    fi
done
mkdir -p "$dir" || fail "cannot make $dir"
dir=$(cd "$dir" && pwd)
header=$(cd "$(dirname "$SIGNOFF_HEADER")" && pwd)/$(basename "$SIGNOFF_HEADER")
netlist=$(cd "$(dirname "$SIGNOFF_NETLIST")" && pwd)/$(basename "$SIGNOFF_NETLIST")
corner=$SIGNOFF_CORNER
vdd=$SIGNOFF_VDD
write_spiceinit "$dir"
echo "model_tables: corner $corner, vdd $vdd V, in $dir"

ticks=$(getconf CLK_TCK)
children_cpu() { awk '{ print $16 + $17 }' /proc/$$/stat; }
start_cpu=$(children_cpu)

# fill in a deck template
fill() {
    local template=$1
    shift
    sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@ROOT@|$root|g" -e "s|@VDD@|$vdd|g" "$@" \
        "$template"
}

# run one deck and stop on any simulator error
run_deck() {
    local name=$1 before after
    before=$(children_cpu)
    if ! (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        tail -10 "$dir/$name.log" >&2
        fail "ngspice failed on $name"
    fi
    # A singular matrix met during gmin stepping is only a warning when source stepping then converges
    # (the mux4 dummies' gates at ss_hot); a failed operating point still prints an error.
    if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find" "$dir/$name.log"; then
        grep -i -E "^error|fatal|aborted|timestep too small|could not find" "$dir/$name.log" | head -5 >&2
        fail "errors in $name.log"
    fi
    after=$(children_cpu)
    echo "model_tables: $name done in $(awk -v a="$before" -v b="$after" -v t="$ticks" 'BEGIN { printf "%.1f", (b - a) / t }') CPU seconds"
}

# ports of one subcircuit of the netlist
ports_of() {
    awk -v cell="$1" '
        tolower($1) == ".subckt" && $2 == cell { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) print $i; next }
        on && /^\+/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) print $i; next }
        on { exit }' "$netlist"
}

# The receive decks take the interpolator's and the buffer's pins from the netlist.
if wanted rx_delay || wanted jitter; then
    # The interpolator has one pin a code bit, so its pins give the number of phase codes. Every bit is held low.
    interpolator_line="Xphase i q spine"
    code_bits=0
    for port in $(ports_of rx_phase_interpolator); do
        case $port in
            i | q | out) ;;
            code[0-9] | code[0-9][0-9])
                interpolator_line="$interpolator_line 0"
                code_bits=$((code_bits + 1))
                ;;
            rst) interpolator_line="$interpolator_line 0" ;;
            vdd) interpolator_line="$interpolator_line vdd" ;;
            vss) interpolator_line="$interpolator_line 0" ;;
            *) fail "rx_phase_interpolator has a port '$port' that this script cannot drive" ;;
        esac
    done
    interpolator_line="$interpolator_line rx_phase_interpolator"
    [ $code_bits -ge 4 ] || fail "rx_phase_interpolator has $code_bits code pins"
    phase_codes=$((1 << code_bits))
    echo "model_tables: receive interpolator with $code_bits code bits, $phase_codes phase codes"

    # Write a slicer clock buffer instance. A duty trim, where the buffer has one, sits at its middle code.
    buffer_line() {
        local name=$1 input=$2 prefix=$3 port line top
        top=$(ports_of slicer_clock_buffer | grep -E '^duty[0-9]$' | sort | tail -1)
        line="X$name $input"
        for port in $(ports_of slicer_clock_buffer); do
            case $port in
                in) ;;
                clk | clkb) line="$line ${prefix:-s}$port" ;;
                rck0 | rck0b | rck1 | rck1b) line="$line $prefix$port" ;;
                duty[0-9]) [ "$port" = "$top" ] && line="$line vdd" || line="$line 0" ;;
                vdd) line="$line vdd" ;;
                vss) line="$line 0" ;;
                *) fail "slicer_clock_buffer has a port '$port' that this script cannot drive" ;;
            esac
        done
        echo "$line slicer_clock_buffer"
    }
    buffer_line sclk far_b "" > /dev/null
fi

# Copy the netlist with a threshold shift on every device of one cell, drawn with sigma 25 mV/sqrt(nfin)
# from a fixed seed. The shift goes ahead of the device's comment.
mismatch_netlist() {
    awk -v seed="$1" -v cell="$2" '
        function gauss(    u, v) {
            do u = rand(); while (u == 0)
            v = rand()
            return sqrt(-2 * log(u)) * cos(6.283185307179586 * v)
        }
        BEGIN { srand(7919 * seed + 17) }
        tolower($1) == ".subckt" { on = ($2 == cell) }
        on && /^N/ {
            fins = 0
            for (i = 1; i <= NF; i++) if ($i ~ /^nfin=/) { fins = $i; sub(/nfin=/, "", fins) }
            if (fins + 0 <= 0) { print "no nfin on " $1 > "/dev/stderr"; exit 1 }
            shift = sprintf(" delvtrand=%.6e", 0.025 / sqrt(fins) * gauss())
            comment = index($0, " $ ")
            if (comment) $0 = substr($0, 1, comment - 1) shift substr($0, comment)
            else $0 = $0 shift
        }
        tolower($1) == ".ends" { on = 0 }
        { print }' "$netlist" || fail "cannot write the mismatched netlist of $2"
}

# Use the driver merged by code where the file has it, since it is the same circuit with far fewer devices.
driver_cell=tx_driver
grep -q "^\.subckt tx_driver_merged " "$root/circuits/tx_lane.sp" && driver_cell=tx_driver_merged
driver_ports=$(awk -v cell="$driver_cell" '
    $1 == ".subckt" && $2 == cell { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) print $i; next }
    on && /^\+/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) print $i; next }
    on { exit }' "$root/circuits/tx_lane.sp")
[ -n "$driver_ports" ] || fail "no $driver_cell subcircuit in circuits/tx_lane.sp"
trimmed=0
for port in $driver_ports; do
    case $port in
        post0[1-9] | post1[0-2] | msb | msb_post | lsb | lsb_post | pin | vdd | vss) ;;
        wtrim[0-3] | ptrim[0-3]) trimmed=1 ;;
        *) fail "$driver_cell has a port '$port' that this script cannot drive" ;;
    esac
done
echo "model_tables: driver $driver_cell, level trim $([ $trimmed = 1 ] && echo present || echo absent)"

# Write a driver instance with static sources on its code ports. The trim fields follow the
# parameters weight_code and pull_code.
driver_instance() {
    local instance=$1 prefix=$2 pin=$3 post_code=$4 port net value bit
    local line="X$instance"
    for port in $driver_ports; do
        case $port in
            vdd) net=vdd ;;
            vss) net=0 ;;
            pin) net=$pin ;;
            *) net=$prefix$port ;;
        esac
        line="$line $net"
        case $port in
            post0[1-9] | post1[0-2])
                value=0
                [ "$((10#${port#post}))" -le "$post_code" ] && value={vdd}
                echo "V$prefix$port $prefix$port 0 $value"
                ;;
            wtrim[0-3] | ptrim[0-3])
                bit=${port: -1}
                [[ $port == w* ]] && value=weight_code || value=pull_code
                echo "V$prefix$port $prefix$port 0 {vdd*(floor($value/$((1 << bit))) - 2*floor($value/$((2 << bit))))}"
                ;;
        esac
    done
    [ $driver_cell = tx_driver_merged ] && line="$line $driver_cell post=$post_code" || line="$line $driver_cell"
    echo "$line"
}

# Every plane is launched by the lane's own mux4 blocks on the lane's clock tree, with the nibble
# pins driven as the lane bench drives them. The planes rise at slot 0 of word 1 and fall at slot 0
# of word 2, since the tree's phases are regular from its second period.
launch_stop=1.85n

# Each run rises, holds for 20 UI and falls, and each edge is read for the next 12 UI. The MSB
# step is within 2.5 % of its final value 12 UI after its edge at tt, and within 0.5 % after 20 UI,
# so the fall starts from a settled level (the table tool prints how far each edge still moves in
# its last 100 ps). A fall run of its own cost as much again, for the gmin stepping of its
# operating point with the planes high.
hold=1.5e-9
fall_after=2.5e-9
replay_rise=100
stop=$(awk -v h="$hold" -v f="$fall_after" -v r=$replay_rise 'BEGIN { printf "%.0fp", r + (f + h) * 1e12 + 20 }')

# write the launch run's nibble pins, every plane 0 in word 0, 1 in word 1 and 0 after it
launch_stimulus() {
    local plane slot
    echo "* every plane high for word 1"
    for plane in msb msbp lsb lsbp; do
        for slot in 0 1 2 3; do
            echo "Vstim_${plane}_d$slot stim_${plane}_d$slot 0 PWL(0 0 594.5p 0 605.5p {vdd} 1094.5p {vdd} 1105.5p 0)"
            echo "Xdrive_${plane}_d$slot stim_${plane}_d$slot ${plane}_d$slot 0 logic_driver"
        done
    done
}

# Replay one plane of the launch run as a source on a driver input. Each edge is taken from 30 ps
# before to 130 ps after the MSB plane's crossing, where every plane moves, and resampled every
# 2 ps, since every corner of the source is a breakpoint. The fall keeps its place against the rise
# on the slot grid, and every plane keeps its timing against the MSB plane.
replay() {
    local net=$1 column=$2
    awk -v net="$net" -v column="$column" -v vdd="$vdd" -v at="${replay_rise}e-12" -v fall_after="$fall_after" '
        function value_at(t,    i) {
            while (next_point < n && time[next_point + 1] <= t) next_point++
            i = next_point
            if (i >= n) return value[n]
            return value[i] + (t - time[i]) * (value[i + 1] - value[i]) / (time[i + 1] - time[i])
        }
        function window(crossing, shift,    k, t) {
            for (k = 0; k <= 80; k++) {
                t = crossing - 30e-12 + k * 2e-12
                text = text sprintf(" %.6e %.6g", t + shift, value_at(t))
            }
        }
        NR == 1 { next }
        {
            n++
            time[n] = $1
            value[n] = $(column + 1)
            msb[n] = $2
        }
        END {
            half = vdd / 2
            for (i = 2; i <= n; i++) {
                if (time[i] < 0.9e-9) continue
                if (!rise && msb[i - 1] < half && msb[i] >= half) rise = time[i]
                if (rise && !fall && msb[i - 1] > half && msb[i] <= half) fall = time[i]
            }
            if (!rise || !fall || fall - rise < 470e-12 || fall - rise > 530e-12) {
                print "no MSB rise and fall 500 ps apart in the launch run" > "/dev/stderr"
                exit 1
            }
            next_point = 1
            text = sprintf("V%s_source %s 0 PWL(0 %.6g", net, net, value_at(rise - 30e-12))
            window(rise, at - rise)
            window(fall, at - rise + fall_after - 500e-12)
            print text ")"
        }' "$dir/launch.txt" || fail "cannot replay $column of the launch run"
}

# write one replay run, the named planes switching and the others held at 0
replay_stimulus() {
    local instance=$1 prefix=$2 pin=$3 post_code=$4 planes=$5 plane column
    [ -n "$prefix" ] || echo ".param weight_code=8 pull_code=8"
    driver_instance "$instance" "$prefix" "$pin" "$post_code"
    for plane in msb lsb msb_post lsb_post; do
        case " $planes " in
            *" $plane "*)
                case $plane in msb) column=1 ;; lsb) column=2 ;; msb_post) column=3 ;; lsb_post) column=4 ;; esac
                replay "$prefix$plane" $column
                ;;
            *) echo "V$prefix${plane}_source $prefix$plane 0 0" ;;
        esac
    done
}

# run one replay
edge_run() {
    local name=$1 deck=$2 probe=$3
    rm -f "$dir/run_$name.txt"
    fill "$decks/$deck.sp" -e "s|@STIMULUS@|stimulus_$name.spice|" -e "s|@STOP@|$stop|" \
        -e "s|@OUT@|run_$name.txt|" -e "s|@PROBE@|$probe|" > "$dir/edges_$name.sp"
    run_deck "edges_$name"
    [ -s "$dir/run_$name.txt" ] || fail "edges_$name wrote no waveform"
}

if wanted pulse; then
    echo "model_tables: edge responses, mux4 launch, a fall $(awk -v f=$fall_after 'BEGIN { print f * 1e12 }') ps after the rise, each read for $(awk -v h=$hold 'BEGIN { print h * 1e12 }') ps"
    launch_stimulus > "$dir/stimulus_launch.spice"
    rm -f "$dir/launch.txt"
    fill "$decks/launch.sp" -e "s|@STIMULUS@|stimulus_launch.spice|" -e "s|@STOP@|$launch_stop|" \
        -e "s|@OUT@|launch.txt|" > "$dir/launch.sp"
    run_deck launch
    [ -s "$dir/launch.txt" ] || fail "launch wrote no waveform"

    { echo "* MSB plane"; replay_stimulus driver "" tx_pin 0 "msb"; } > "$dir/stimulus_msb.spice"
    edge_run msb pulse msb
    { echo "* LSB plane"; replay_stimulus driver "" tx_pin 0 "lsb"; } > "$dir/stimulus_lsb.spice"
    edge_run lsb pulse lsb
    { echo "* both planes at once, for the superposition check"; replay_stimulus driver "" tx_pin 0 "msb lsb"; } \
        > "$dir/stimulus_both.spice"
    edge_run both pulse msb
    { echo "* post slice 1, both post planes"; replay_stimulus driver "" tx_pin 1 "msb_post lsb_post"; } \
        > "$dir/stimulus_post.spice"
    edge_run post pulse msb_post

    # the neighbour's own driver steps from level 0 to level 3 and back, the victim holds level 0
    {
        echo "* neighbour a from level 0 to level 3 and back, victim at level 0"
        replay_stimulus driver "" tx_pin 0 ""
        replay_stimulus neighbour na_ na_pin 0 "msb lsb"
    } > "$dir/stimulus_xtalk.spice"
    edge_run xtalk xtalk na_msb

    "$tool" pulse --vdd "$vdd" --hold $hold --fall-after $fall_after --step 1e-12 --msb "$dir/run_msb.txt" \
        --lsb "$dir/run_lsb.txt" --post "$dir/run_post.txt" --xtalk "$dir/run_xtalk.txt" --both "$dir/run_both.txt" \
        --out "$dir/pulse.txt" \
        --note "pulse.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit" \
        --note "Rising and falling step responses of $driver_cell of circuits/tx_lane.sp with its pad, channel3, far pad, 50 ohm and 15.4 fF for six slicer inputs." \
        --note "Every plane input is the lane's mux4 output in a run of the lane's clock tree and tx_lane_merged, replayed as run." \
        --note "Post code 0 except post slice 1 in post, both trim fields at 8." \
        --note "Every run rises at time 0, the MSB input crossing vdd/2 in the msb run, and falls $fall_after s later." \
        --note "Each column is its run from its edge less the level at the edge, resampled linearly every 1 ps." \
        --note "xtalk: neighbour a's own $driver_cell between level 0 and level 3, the victim's at level 0." \
        > "$dir/pulse.out" || { cat "$dir/pulse.out" >&2; fail "pulse table failed"; }
    cat "$dir/pulse.out"
fi

# static levels at every code of one trim field with the other at 8
if wanted levels; then
    if [ $trimmed = 1 ]; then
        weights="$(seq -s ' ' 0 15) $(printf '8 %.0s' $(seq 1 15))"
        pulls="$(printf '8 %.0s' $(seq 1 16))$(seq -s ' ' 0 7) $(seq -s ' ' 9 15)"
        level_note="Every code of one trim field with the other at 8."
    else
        weights=8
        pulls=8
        level_note="$driver_cell has no level trim yet, so only the row with both fields at 8 is given."
    fi

    # One window for each level of each row, trim bits and planes from PWL sources. Odd rows run
    # from level 3 down, so no step is larger than one level, because a step settles with about 45 ps.
    # The window is 400 ps because the slow tail at ss_hot with doubled wires still moved 0.101 mV in
    # the last 40 ps of a 300 ps window.
    window=400
    {
        echo "* static levels"
        echo ".param weight_code=8 pull_code=8"
        driver_instance driver "" tx_pin 0 | grep -v -E "^V(wtrim|ptrim)"
        echo "Vmsb_post msb_post 0 0"
        echo "Vlsb_post lsb_post 0 0"
        awk -v weights="$weights" -v pulls="$pulls" -v window=$window -v vdd="$vdd" -v trimmed=$trimmed '
            function bit(code, k) { return int(code / 2 ^ k) % 2 }
            function source(name, values, count,    i, text, start) {
                text = "V" name " " name " 0 PWL(0 " values[0] * vdd
                for (i = 1; i < count; i++) {
                    start = i * window
                    text = text sprintf(" %dp %g %dp %g", start, values[i - 1] * vdd, start + 10, values[i] * vdd)
                }
                print text ")"
            }
            BEGIN {
                rows = split(weights, weight, " ")
                split(pulls, pull, " ")
                count = 4 * rows
                for (r = 0; r < rows; r++)
                    for (position = 0; position < 4; position++) {
                        i = 4 * r + position
                        level = r % 2 ? 3 - position : position
                        msb[i] = int(level / 2)
                        lsb[i] = level % 2
                        for (k = 0; k < 4; k++) {
                            w[k, i] = bit(weight[r + 1], k)
                            p[k, i] = bit(pull[r + 1], k)
                        }
                    }
                source("msb", msb, count)
                source("lsb", lsb, count)
                if (trimmed)
                    for (k = 0; k < 4; k++) {
                        for (i = 0; i < count; i++) { wk[i] = w[k, i]; pk[i] = p[k, i] }
                        source("wtrim" k, wk, count)
                        source("ptrim" k, pk, count)
                    }
            }'
    } > "$dir/stimulus_levels.spice"
    level_stop=$(awk -v n="$(echo $weights | wc -w)" -v w=$window 'BEGIN { printf "%dp", 4 * n * w }')

    # the channel at DC is the sum of the victim line's series resistors
    channel_r=$(awk '$1 ~ /^Rv[0-9]+$/ { sum += $4; n++ } END { if (n) printf "%.6g", sum }' "$root/channel/channel3.sp")
    [ -n "$channel_r" ] || fail "no series resistors of the victim line in channel/channel3.sp"
    echo "model_tables: static levels, $(echo $weights | wc -w) trim rows, channel DC resistance $channel_r ohm"
    rm -f "$dir/levels_raw.txt"
    fill "$decks/levels.sp" -e "s|@CHANNEL_R@|$channel_r|" -e "s|@STIMULUS@|stimulus_levels.spice|" \
        -e "s|@OUT@|levels_raw.txt|" -e "s|@WEIGHTS@|$weights|" -e "s|@PULLS@|$pulls|" -e "s|@WINDOW@|${window}p|" \
        -e "s|@STOP@|$level_stop|" > "$dir/levels.sp"
    run_deck levels
    settling=$(awk '$1 == "levels_settling_v" && $2 == "=" { print $3 }' "$dir/levels.log")
    awk -v s="$settling" 'BEGIN { exit !(s != "" && s + 0 < 1e-4) }' ||
        fail "levels did not settle within their windows (last 40 ps moved '$settling' V)"
    "$tool" levels --in "$dir/levels_raw.txt" --out "$dir/levels.txt" \
        --note "levels.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit" \
        --note "Static levels of $driver_cell, its pad, the channel's $channel_r ohm, the far pad and 50 ohm, post code 0." \
        --note "Each is the end of a $window ps window of one transient, which moved at most $settling V in its last 40 ps." \
        --note "$level_note" \
        > "$dir/levels.out" || { cat "$dir/levels.out" >&2; fail "levels table failed"; }
    cat "$dir/levels.out"
fi

# DAC transfer of output 0, the other outputs at code 0
if wanted dac; then
    dac_ports=$(awk '
        $1 == ".subckt" && $2 == "threshold_dac" { on = 1; for (i = 3; i <= NF; i++) if ($i !~ /=/) print $i; next }
        on && /^\+/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) print $i; next }
        on { exit }' "$netlist")
    [ -n "$dac_ports" ] || fail "no threshold_dac subcircuit in $netlist"
    dac_bits=""
    dac_line="Xdac"
    for port in $dac_ports; do
        case $port in
            c0_[0-8])
                bit=${port#c0_}
                dac_bits+=$'\n'"V$port $port 0 {vdd*(floor(code/$((1 << bit))) - 2*floor(code/$((2 << bit))))}"
                dac_line="$dac_line $port"
                ;;
            c[12]_[0-8]) dac_line="$dac_line 0" ;;
            th[0-2]) dac_line="$dac_line $port" ;;
            vdd) dac_line="$dac_line vdd" ;;
            vss) dac_line="$dac_line 0" ;;
            *) fail "threshold_dac has a port '$port' that this script cannot drive" ;;
        esac
    done
    dac_line="$dac_line threshold_dac"

    # Start each point from the switch levels of its code, or every point needs gmin stepping.
    # The node names follow the DAC's own structure, the R-2R bit cells or the older string.
    if grep -q -i "^\.subckt dac_bit c arm " "$netlist"; then
        for bit in 0 1 2 3 4 5 6 7 8; do
            level="(floor(code/$((1 << bit))) - 2*floor(code/$((2 << bit))))"
            dac_bits+=$'\n'".nodeset v(xdac.xout0.xbit$bit.cb)={vdd*(1 - $level)} v(xdac.xout0.arm$bit)={vdd*$level}"
            dac_bits+=$'\n'".nodeset v(xdac.xout1.xbit$bit.cb)={vdd} v(xdac.xout1.arm$bit)=0"
            dac_bits+=$'\n'".nodeset v(xdac.xout2.xbit$bit.cb)={vdd} v(xdac.xout2.arm$bit)=0"
        done
    elif grep -q -i "^\.subckt dac_output " "$netlist" && grep -q "^Xinv0 c0 c0b " "$netlist"; then
        for bit in 0 1 2 3 4 5 6 7 8; do
            dac_bits+=$'\n'".nodeset v(xdac.xout0.c${bit}b)={vdd*(1 - floor(code/$((1 << bit))) + 2*floor(code/$((2 << bit))))}"
            dac_bits+=$'\n'".nodeset v(xdac.xout1.c${bit}b)={vdd} v(xdac.xout2.c${bit}b)={vdd}"
        done
    fi

    # Take every MODEL_TABLES_DAC_EVERY-th code and code 511, linear in between, where every code costs too much.
    dac_every=${MODEL_TABLES_DAC_EVERY:-8}
    dac_codes="$(seq -s ' ' 0 "$dac_every" 510) 511"
    printf '%s\n' "$dac_bits" > "$dir/dac_bits.spice"
    echo "$dac_line" > "$dir/dac_instance.spice"
    rm -f "$dir/dac_raw.txt"
    fill "$decks/dac.sp" -e "s|@BITS@|.include dac_bits.spice|" -e "s|@INSTANCE@|.include dac_instance.spice|" \
        -e "s|@CODES@|$dac_codes|" -e "s|@OUT@|dac_raw.txt|" > "$dir/dac.sp"
    echo "model_tables: DAC output 0, $(echo $dac_codes | wc -w) codes"
    run_deck dac
    if [ "$dac_every" = 1 ]; then
        dac_note="Every code was simulated."
    else
        dac_note="Every ${dac_every}th code and code 511 were simulated, the codes between are linear interpolation."
    fi
    "$tool" dac --in "$dir/dac_raw.txt" --out "$dir/dac.txt" \
        --note "dac.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit" \
        --note "DC operating points of threshold_dac output th0, the other outputs at code 0." \
        --note "$dac_note" \
        > "$dir/dac.out" || { cat "$dir/dac.out" >&2; fail "DAC table failed"; }
    cat "$dir/dac.out"
fi

# slicer trim step from the trip points of two codes, bisected at the bottom and top thresholds
if wanted slicer; then
    source "$root/benches/slicer/pins.sh"
    slicer_bits() { slicer_trim_levels "$1" hi lo; }
    low_code=16
    high_code=48

    # write one slicer deck with its search window and number of rounds
    slicer_deck() {
        local window=$1 rounds=$2 out=$3
        fill "$decks/slicer.sp" -e "s|@BOTTOM@|0.0833|g" -e "s|@TOP@|0.4167|g" -e "s|@LOW@|$low_code|g" \
            -e "s|@HIGH@|$high_code|g" -e "s|@LOW_BITS@|$(slicer_bits $low_code)|" -e "s|@HIGH_BITS@|$(slicer_bits $high_code)|" \
            -e "s|@WINDOW@|$window|g" -e "s|@ROUNDS@|$rounds|" -e "s|@OUT@|$out|"
    }
    rm -f "$dir/slicer_raw.txt"
    slicer_deck 0.1 9 slicer_raw.txt > "$dir/slicer.sp"
    echo "model_tables: slicer trip points at codes $low_code and $high_code, second decision after the start"
    run_deck slicer
    [ -s "$dir/slicer_raw.txt" ] || fail "slicer wrote no trip points"

    # For the model bench, rerun the same deck on slicers with a seeded threshold shift on every device.
    # The seeds search 0.2 V either side in one more round, because a seed's offset adds to the 61 mV
    # that code 16 moves the trip point.
    seed_args=()
    seed_note="No mismatch run was made, so every lane's slicers carry the systematic offset alone."
    if [ $random = 1 ]; then
        seeds=${MODEL_TABLES_SEEDS:-5}
        echo "model_tables: $seeds mismatch seeds, delvtrand with sigma 25 mV/sqrt(nfin) on every strongarm_slicer device"
        echo "seed threshold_v low_code low_offset_v high_code high_offset_v" > "$dir/slicer_seeds.txt"
        for seed in $(seq 1 "$seeds"); do
            mismatch_netlist "$seed" strongarm_slicer > "$dir/cells_seed$seed.spice"
            slicer_deck 0.2 10 "slicer_seed${seed}_raw.txt" |
                sed "s|^\.include $netlist\$|.include cells_seed$seed.spice|" > "$dir/slicer_seed$seed.sp"
            grep -q "^\.include cells_seed$seed.spice$" "$dir/slicer_seed$seed.sp" || fail "no netlist line in slicer.sp to replace"
            rm -f "$dir/slicer_seed${seed}_raw.txt"
            run_deck "slicer_seed$seed"
            [ -s "$dir/slicer_seed${seed}_raw.txt" ] || fail "slicer_seed$seed wrote no trip points"
            awk -v s="$seed" 'NR > 1 { print s, $0 }' "$dir/slicer_seed${seed}_raw.txt" >> "$dir/slicer_seeds.txt"
        done
        seed_args=(--seeds "$dir/slicer_seeds.txt")
        seed_note="Offset sigma is the spread of the trip point at code 32 over $seeds seeds of delvtrand with sigma 25 mV/sqrt(nfin) on every device."
        echo "slicer_seeds = $seeds"
    fi
    "$tool" slicer --in "$dir/slicer_raw.txt" "${seed_args[@]}" --out "$dir/slicer.txt" \
        --note "slicer.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit" \
        --note "Trim step is the trip point's change from trim code $low_code to $high_code over $((high_code - low_code)) codes, found by bisection to 0.4 mV." \
        --note "Each trip point is read on the second decision after a start from zero, clocked every 250 ps." \
        --note "Offset is the nominal slicer's trip point less its threshold at code 32, on the line through the two codes." \
        --note "$seed_note" \
        > "$dir/slicer.out" || { cat "$dir/slicer.out" >&2; fail "slicer table failed"; }
    cat "$dir/slicer.out"
fi

# receive delay against interpolator code
if wanted rx_delay; then
    rx_script=$root/benches/clock/rx_delay_table.sh
    if [ -f "$rx_script" ]; then
        echo "model_tables: receive delay from benches/clock/rx_delay_table.sh"
        mkdir -p "$dir/rx_delay_run"
        before=$(children_cpu)
        bash "$rx_script" "$dir/rx_delay_run" > "$dir/rx_delay_run.log" 2>&1 || {
            tail -10 "$dir/rx_delay_run.log" >&2
            fail "benches/clock/rx_delay_table.sh failed"
        }
        echo "model_tables: rx_delay_table done in $(awk -v a="$before" -v b="$(children_cpu)" -v t="$ticks" 'BEGIN { printf "%.1f", (b - a) / t }') CPU seconds"
        # The sweep may name its columns in a comment line, which is made the header here.
        sed 's/^# *code delay_s$/code delay_s/' "$dir/rx_delay_run/rx_delay.txt" > "$dir/rx_delay_raw.txt"
        # carry the sweep's own lines on which codes were simulated
        sweep_notes=()
        while IFS= read -r line; do
            sweep_notes+=(--note "Sweep: ${line#\# }")
        done < <(grep '^#' "$dir/rx_delay_run/rx_delay.txt" | grep -v '^# *code delay_s$')
        "$tool" rx-delay --in "$dir/rx_delay_raw.txt" --codes "$phase_codes" --out "$dir/rx_delay.txt" \
            --note "rx_delay.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit" \
            --note "Delay from the forwarded clock's rise at the far pad to the even slicer clock's rise, unwrapped." \
            --note "Measured by benches/clock/rx_delay_table.sh." "${sweep_notes[@]}" \
            > "$dir/rx_delay.out" || { cat "$dir/rx_delay.out" >&2; fail "receive delay table failed"; }
    else
        fail "benches/clock/rx_delay_table.sh is missing, so rx_delay.txt cannot be made"
    fi
    cat "$dir/rx_delay.out"
fi

# read one figure from a deck's log, failing when it is missing or not a number
measure() {
    local name=$1 figure=$2 value
    value=$(awk -v n="$figure" '$1 == n && $2 == "=" { print $3; exit }' "$dir/$name.log")
    [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $figure missing or not a number in $name.log ('$value')"
    echo "$value"
}

# sigma of each stage's own noise, the rows of noise_v for the jitter sum
stage_noise() {
    local log=$1 stage=$2 own=$3
    awk -v s="$stage" '/^noise_stage /{ on = ($2 == s); next } on' "$dir/$log.log" |
        grep -E "^onoise_total_[nr]\.($own) = " | awk '{ print "noise_v", $3 }'
}

# Sum one path's jitter table, and fail on a stage above 5 ps rms. A stage whose operating point is
# not at its crossing, such as a cross-coupled pair held at its metastable point, shows a small-signal
# gain far above its switching gain.
sum_jitter() {
    local path=$1 table=$2
    "$build/bin/clock_jitter_sum" "$table" > "$dir/${path}_jitter.out" || { cat "$dir/${path}_jitter.out" >&2; fail "$path jitter sum failed"; }
    sed 's/^/  /' "$dir/${path}_jitter.out"
    awk '$1 ~ /^[a-z_]+$/ && NF == 5 && $4 + 0 > 5 { print $1, $4; bad = 1 } END { exit bad }' "$dir/${path}_jitter.out" > "$dir/${path}_unphysical.txt" ||
        fail "stages of the $path clock path above 5 ps rms, not biased at their crossing: $(tr '\n' ' ' < "$dir/${path}_unphysical.txt")"
}

# Write one stage of a jitter table from its noise, the slew at its output crossing in the nominal run
# and its delay in the runs 10 mV either side.
jitter_stage() {
    local table=$1 stage=$2 devices=$3 prefix=$4 here=$5 last=$6 edge run
    [ -n "$devices" ] || fail "no device noise found for $stage"
    {
        echo "stage $stage"
        echo "$devices"
        echo "slew_rise_v_per_s $(measure "${prefix}_nominal" "slew_${here}_r")"
        echo "slew_fall_v_per_s $(measure "${prefix}_nominal" "slew_${here}_f")"
        for edge in r f; do
            for run in low high; do
                awk -v w="$([ $edge = r ] && echo rise || echo fall)" -v r="$run" \
                    -v a="$(measure "${prefix}_$run" "cross_${here}_$edge")" -v b="$(measure "${prefix}_$run" "cross_${last}_$edge")" \
                    'BEGIN { if (a <= b) exit 1; printf "delay_%s_%s_s %.6e\n", w, r, a - b }' ||
                    fail "$stage crosses before its input in ${prefix}_$run"
            done
        done
    } >> "$table"
}

# Sampling clock jitter. The slicer clock's duty error and period jitter come from the receive clock path
# at code 0. The model bench adds the transmit path's random term, each stage's own noise at its crossing
# point over its slew there, and the supply terms of both paths.
if wanted jitter; then
    step=0.01
    # Stop at 3.5 ns. The slicer clock edges from 2.25 ns on match those of a 5 ns run within 0.01 ps at tt
    # and at ss_hot with doubled wires, because the 3 ps steps then fall on the same phase of the clock. A
    # 3 ns stop moved the largest less smallest period from 0.42 to 0.34 ps through the steps alone.
    rx_stop=3.5n
    rx_tmax=${MODEL_TABLES_RX_TMAX:-3p}
    rx_runs="nominal"
    [ $random = 1 ] && rx_runs="nominal low high"
    for run in $rx_runs; do
        case $run in
            nominal) supply=0 ;;
            low) supply=-$step ;;
            high) supply=$step ;;
        esac
        fill "$decks/rx_clock.sp" -e "s|@INTERPOLATOR@|$interpolator_line|" -e "s|@STOP@|$rx_stop|g" \
            -e "s|@BUFFER@|$(buffer_line sclk far_b "")|" \
            -e "s|@TMAX@|$rx_tmax|" -e "s|@PERIODS@|4|" -e "s|^\.param dvdd=0$|.param dvdd=$supply|" > "$dir/rx_clock_$run.sp"
        grep -q "^\.param dvdd=$supply$" "$dir/rx_clock_$run.sp" || fail "supply step not placed in rx_clock_$run.sp"
        # keep the last period of i and of the spine's far end for the transient noise runs
        if [ $run = nominal ] && [ $random = 1 ]; then
            sed -i 's|^echo "rx_clock_done"$|set wr_singlescale\nset wr_vecnames\nlinearize v(i) v(far_b)\nwrdata rx_clock_waves.txt v(i) v(far_b)\n&|' "$dir/rx_clock_$run.sp"
            grep -q "^wrdata rx_clock_waves.txt" "$dir/rx_clock_$run.sp" || fail "no wave line placed in rx_clock_nominal.sp"
        fi
        echo "model_tables: receive clock path at code 0, supply step $supply V"
        run_deck "rx_clock_$run"
        grep -q "^rx_clock_done" "$dir/rx_clock_$run.log" || fail "rx_clock_$run did not finish"
    done
    grep -E "^sclk_(rise|fall)_s " "$dir/rx_clock_nominal.log" > "$dir/sclk_edges.txt"
    "$tool" clock --in "$dir/sclk_edges.txt" > "$dir/sclk.out" || { cat "$dir/sclk.out" >&2; fail "slicer clock edges failed"; }
    cat "$dir/sclk.out"
    duty=$(awk '$1 == "sclk_duty_error_ps" { printf "%.6e", $3 * 1e-12 }' "$dir/sclk.out")
    period_jitter=$(awk '$1 == "sclk_period_jitter_ps" { printf "%.6e", $3 * 1e-12 }' "$dir/sclk.out")
    [ -n "$duty" ] && [ -n "$period_jitter" ] || fail "no slicer clock figures"

    if [ $random = 1 ]; then
        # transmit path, the clock bench's decks loaded with the lane's four mux4 blocks
        make_path() {
            sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@LOADS@|$root/benches/clock/mux_loads_mux4.sp|" \
                -e "s|@LEVEL@|$root/circuits/tx_lane.sp|" "$@"
        }
        make_path "$root/benches/clock/path_body.sp" "$root/benches/clock/path_control.sp" > "$dir/tx_path_nominal.sp"
        make_path "$root/benches/clock/path_body.sp" "$root/benches/clock/path_control.sp" |
            sed "s/^\.param dvdd=0$/.param dvdd=-$step/" > "$dir/tx_path_low.sp"
        make_path "$root/benches/clock/path_body.sp" "$root/benches/clock/path_control.sp" |
            sed "s/^\.param dvdd=0$/.param dvdd=$step/" > "$dir/tx_path_high.sp"
        grep -q "^.param dvdd=-$step$" "$dir/tx_path_low.sp" && grep -q "^.param dvdd=$step$" "$dir/tx_path_high.sp" ||
            fail "supply step not placed in the transmit path decks"
        echo "model_tables: transmit clock path at nominal supply and $step V either side"
        for run in nominal low high; do run_deck "tx_path_$run"; done
        make_path "$root/benches/clock/pin.sp" > "$dir/tx_pin.sp"
        run_deck tx_pin
        make_path "$root/benches/clock/bias.sp" | fill_tx_bias measure tx_path_nominal > "$dir/tx_bias.sp"
        run_deck tx_bias
        make_path "$root/benches/clock/noise.sp" | fill_tx_noise measure tx_path_nominal tx_bias tx_pin > "$dir/tx_noise.sp"
        ! grep -q "@[A-Z_]*@" "$dir/tx_noise.sp" || fail "unfilled levels in tx_noise.sp"
        run_deck tx_noise
        grep -q "^noise_done" "$dir/tx_noise.log" || fail "tx_noise did not finish"

        # Each stage counts only its own devices, by instance path in the noise deck, as the clock bench does.
        tx_table=$dir/tx_jitter_table.txt
        printf "supply_step_v %s\nsupply_rms_v 0.002\n" $step > "$tx_table"
        while read -r stage own here last; do
            jitter_stage "$tx_table" "$stage" "$(stage_noise tx_noise "$stage" "$own")" tx_path "$here" "$last"
        done <<'STAGES'
buffer_line x(bufi|lineip|linein)\.[a-z0-9]+ far in
converter_amp xconvs\.(nip|nin|rtail|nloadp|nloadn|ncrossp|ncrossn) amp far
converter_inverter xconvv\.(ndown1p|ndown1n|nup1p|nup1n) inv amp
converter_output xconvo\.(ndown2p|ndown2n|nup2p|nup2n|nkeepdownp|nkeepdownn|nkeepupp|nkeepupn) out inv
chain_first xchaina\.(ndown1|nup1) mid out
chain_second xchainb\.(ndown2|nup2) pin mid
STAGES
        echo "model_tables: transmit clock path, per-stage noise at each crossing"
        sum_jitter tx "$tx_table"
        for figure in rj_ps supply_jitter_ps; do
            value=$(awk -v n=$figure '$1 == n && $2 == "=" { printf "%.6e", $3 * 1e-12 }' "$dir/tx_jitter.out")
            [ -n "$value" ] || fail "no $figure in tx_jitter.out"
            printf -v "tx_${figure%_ps}" "%s" "$value"
        done

        # Receive path random term. Every stage with an operating point at its crossing is measured as the
        # transmit stages are, with its input held by a noiseless source that puts its output at its mean
        # level in rx_clock_nominal. The mixing stage (two inverters in series behind the selects, a DC gain
        # of about 200 at balance) and the slicer clock buffer's output stage (its cross-coupled aligners)
        # have no such point, so they are run with transient noise on their own devices instead.
        rx_cells=$dir/rx_noise_cells.spice
        rx_cut_cell() {
            local cell=$1 new=$2 net=$3
            shift 3
            awk -v cell="$cell" -v new="$new" -v net="$net" -v devices="$*" '
                BEGIN { n = split(tolower(devices), list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 }
                tolower($1) == ".subckt" && $2 == cell {
                    on = 1
                    line = ".subckt " new
                    for (i = 3; i <= NF && $i !~ /=/; i++) line = line " " $i
                    line = line " stage_in"
                    for (; i <= NF; i++) line = line " " $i
                    print line
                    next
                }
                on && /^\+/ { print "a continued port list in " cell > "/dev/stderr"; exit 1 }
                on && tolower($1) == ".ends" {
                    print ".ends " new
                    on = 0
                    for (d in want) if (!(d in found)) { print "no device " d " in " cell > "/dev/stderr"; exit 1 }
                    next
                }
                on && (tolower($1) in want) {
                    found[tolower($1)] = 1
                    hit = 0
                    for (i = 2; i <= 5; i++) if ($i == net) { $i = "stage_in"; hit = 1 }
                    if (!hit) { print $1 " of " cell " has no terminal " net > "/dev/stderr"; exit 1 }
                }
                on { print }' "$netlist"
        }

        # Copy the named devices of a cell, with the wire caps of their nodes, into a cell of their own.
        rx_stage_cell() {
            local cell=$1 new=$2 ports=$3
            shift 3
            awk -v cell="$cell" -v new="$new" -v ports="$ports" -v devices="$*" '
                BEGIN { n = split(tolower(devices), list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 }
                tolower($1) == ".subckt" { on = ($2 == cell); next }
                on && tolower($1) == ".ends" { on = 0; next }
                on && (tolower($1) in want) { found[tolower($1)] = 1; body = body $0 "\n"; for (i = 2; i <= 5; i++) used[$i] = 1; next }
                on && $1 ~ /^Cw_/ { wire[$2] = $0 }
                END {
                    for (d in want) if (!(d in found)) { print "no device " d " in " cell > "/dev/stderr"; exit 1 }
                    printf ".subckt %s %s vdd vss\n%s", new, ports, body
                    for (node in wire) if (node in used) print wire[node]
                    print ".ends " new
                }' "$netlist"
        }

        # Copy a cell without the named devices, dropping the wire caps and ports left without a device.
        rx_trim_cell() {
            local source=$1 cell=$2 new=$3
            shift 3
            awk -v cell="$cell" -v new="$new" -v devices="$*" '
                BEGIN { n = split(tolower(devices), list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 }
                tolower($1) == ".subckt" { on = ($2 == cell); if (on) header = $0; next }
                on && tolower($1) == ".ends" { on = 0; next }
                on && /^N/ && (tolower($1) in want) { found[tolower($1)] = 1; next }
                on && /^[NRC]/ { lines[++count] = $0; if ($1 !~ /^Cw_/) { used[$2] = 1; used[$3] = 1; if ($1 ~ /^N/) { used[$4] = 1; used[$5] = 1 } } }
                END {
                    for (d in want) if (!(d in found)) { print "no device " d " in " cell > "/dev/stderr"; exit 1 }
                    m = split(header, port, " ")
                    line = ".subckt " new
                    for (i = 3; i <= m; i++) if (port[i] ~ /=/ || port[i] in used) line = line " " port[i]
                    print line
                    for (i = 1; i <= count; i++) { split(lines[i], field, " "); if (field[1] !~ /^Cw_/ || field[2] in used) print lines[i] }
                    print ".ends " new
                }' "$source"
        }

        # The interpolator at code 0 without its code logic, q side and unselected arms, whose nets are tied to
        # the rails that code 0 puts on them. The noise runs keep the comparator, and the mixing stage's
        # transient keeps only the comparator's first stage as its load.
        rx_mix_cell() {
            local new=$1 drop=$2
            awk -v new="$new" -v drop="$drop" '
                tolower($1) == ".subckt" { on = ($2 == "rx_phase_interpolator"); if (on) { $2 = new "_full"; print }; next }
                on && tolower($1) == ".ends" { print ".ends " new "_full"; on = 0; next }
                on && /^N/ && tolower($1) ~ ("^(ncb[0-6][pn]|ng[23](pa|pb|na|nb|ip|in)|nqg[np]|nqc[pn]|ny[01][ab][np]|nbp[ab][np]|nbn[ab][np]|nbp[12][pn]|nbn[12][pn]|npre[pn]|ndrv[pn]|nrb[pn]" drop ")$") { next }
                on && /^N/ {
                    for (i = 2; i <= 5; i++) {
                        if ($i ~ /^cb[0-6]$/ || $i == "gb2" || $i == "gb3" || $i == "rstb") $i = "vdd"
                        else if ($i == "g2" || $i == "g3" || $i == "rst" || $i == "qt" || $i == "qc" || $i == "bx" || $i == "bcx") $i = "vss"
                    }
                }
                on { print }' "$netlist" > "$dir/${new}_full.spice"
            rx_trim_cell "$dir/${new}_full.spice" "${new}_full" "$new"
        }

        # Write an instance of a cut interpolator, every code pin low.
        rx_code0_line() {
            awk -v cell="$1" -v name="$2" '$1 == ".subckt" && $2 == cell {
                line = name
                for (i = 3; i <= NF; i++) {
                    if ($i == "i" || $i == "vdd") line = line " " $i
                    else if ($i ~ /^code[0-9]+$/ || $i == "vss") line = line " 0"
                    else exit 1
                }
                print line " " cell
            }' "$rx_cells"
        }

        # write the cut cells
        {
            rx_cut_cell rccr_quadrature rx_noise_quadrature_second i1 Ni2p Ni2n &&
                rx_cut_cell rccr_quadrature rx_noise_quadrature_third i2 Ni3p Ni3n &&
                rx_stage_cell rx_phase_interpolator rx_noise_phase_input "i q" Nign Nigp Nicp Nicn Nqgn Nqgp Nqcp Nqcn &&
                rx_stage_cell rx_phase_interpolator rx_noise_phase_predrive "k2p out" Nl3p Nl3n Nprep Npren Ndrvp Ndrvn &&
                rx_stage_cell rx_phase_interpolator rx_noise_phase_drive "s4 out" Ndrvp Ndrvn &&
                rx_stage_cell slicer_clock_buffer rx_noise_buffer_input "in duty0 duty1 duty2 duty3" \
                    Nip Nin Ntp Ntn Nu0p Ne0p Nu0n Ne0n Nu1p Ne1p Nu1n Ne1n Nu2p Ne2p Nu2n Ne2n Nu3p Ne3p Nu3n Ne3n &&
                rx_mix_cell rx_noise_phase_balance "" &&
                rx_mix_cell rx_noise_phase_mix_stage "|ncmp2[a-z0-9]*|ncmpd[pn]|nl3[pn]"
        } > "$rx_cells" || fail "cannot cut the receive stages out of $netlist"
        rx_balance_line=$(rx_code0_line rx_noise_phase_balance Xphase) && [ -n "$rx_balance_line" ] &&
            rx_mix_line=$(rx_code0_line rx_noise_phase_mix_stage Xphase) && [ -n "$rx_mix_line" ] ||
            fail "a cut interpolator has a port that this script cannot drive"
        {
            echo ".subckt rx_noise_interpolator i q out vdd"
            echo "$rx_balance_line"
            echo ".ends rx_noise_interpolator"
        } >> "$rx_cells"

        # The trimmed buffer keeps the buffer's duty pins, at the middle code as buffer_line sets them.
        rx_load_buffer="Xsclk far_b"
        for port in $(ports_of slicer_clock_buffer); do
            case $port in
                duty[0-9]) rx_load_buffer="$rx_load_buffer $(buffer_line sclk far_b "" | awk -v p="$port" -v list="$(ports_of slicer_clock_buffer | tr '\n' ' ')" '
                    { n = split(list, name, " "); for (i = 1; i <= n; i++) if (name[i] == p) print $(i + 1) }')" ;;
            esac
        done
        rx_load_buffer="$rx_load_buffer vdd 0 rx_noise_buffer_input"

        # one deck a group of rx_noise.sp, biased at the nominal run's mean levels
        mean_of() { measure rx_clock_nominal "mean_$1"; }
        while read -r group output target; do
            fill "$decks/rx_noise.sp" -e "s|@CUTS@|$rx_cells|" -e "s|@BUFFER@|$rx_load_buffer|" -e "s|@OUTPUT@|$output|g" \
                -e "s|@TARGET@|$target|g" -e "s|@PER_DECADE@|5|g" |
                awk -v g="$group" '/^\* @group /{ inside = 1; keep = 0; for (i = 3; i <= NF; i++) if ($i == g) keep = 1; next }
                    /^\* @end$/ { inside = 0; next } !inside || keep' > "$dir/rx_noise_$group.sp"
            run_deck "rx_noise_$group"
            grep -q "^noise_done" "$dir/rx_noise_$group.log" || fail "rx_noise_$group did not finish"
        done <<GROUPS
thermal v(rxo) 0
front v(rxo) 0
second v(xquad.i2) $(mean_of i2)
third v(i) $(mean_of i)
mix v(xphase.xphase.mixp)-v(xphase.xphase.mixn) $(mean_of g)
predrive v(xpredrive.s4) $(mean_of s4)
drive v(spine) $(mean_of spine)
buffer v(xspine.xsclk.n1) $(mean_of n1)
GROUPS

        # OSDI devices print a total of their own that can be far above the sum of their sources, so each
        # stage adds the sources, and every analysis must add up to its printed total within 5 %.
        awk 'function check() { if (stage != "" && (total <= 0 || sum <= 0 || sqrt(sum) < 0.95 * total || sqrt(sum) > 1.05 * total)) { print stage; bad = 1 } }
            /^noise_stage /{ check(); stage = $2; sum = 0; total = 0; next }
            /^onoise_total = [-+0-9.eE]+$/ { total = $3 }
            /^onoise_total_[nr]\.[^ ]*_[a-z0-9]+ = [-+0-9.eE]+$/ { sum += $3 * $3 }
            END { check(); exit bad }' "$dir"/rx_noise_{front,second,third,mix,predrive,drive,buffer}.log > "$dir/rx_noise_unsummed.txt" ||
            fail "noise sources that do not add up to their total: $(tr '\n' ' ' < "$dir/rx_noise_unsummed.txt")"
        rx_stage_noise() {
            awk -v s="$2" '/^noise_stage /{ on = ($2 == s); next } on' "$dir/$1.log" |
                grep -E "^onoise_total_[nr]\.($3)_[a-z0-9]+ = [-+0-9.eE]+$" | awk '{ print "noise_v", $3 }'
        }

        # Transient noise. The last period of rx_clock_nominal is replayed for 51 periods, and every device
        # of the two stages carries a current source across its channel (a resistor across itself), drawn
        # every 5 ps from a fixed seed. A device's density is max(4kT gamma gm, 4kT gds) at its bias in a
        # quiet run, so it follows the device through each edge, and gamma and 4kT come from the kit's own
        # noise in rx_noise_thermal. Each stage is timed over the last 50 periods, 100 edges.
        thermal_of() { measure rx_noise_thermal "thermal_$1"; }
        rx_periods=51
        rx_grid=5e-12
        [ -s "$dir/rx_clock_waves.txt" ] || fail "rx_clock_nominal wrote no waves"
        rx_replay() {
            awk -v name="$1" -v column="$2" -v periods=$rx_periods -v grid=$rx_grid '
                NR == 1 { next }
                { t[n] = $1; v[n] = $(column + 1); n++ }
                END {
                    if (n < 300) { print "too few points in rx_clock_waves.txt" > "/dev/stderr"; exit 1 }
                    first = n - 1 - int(250e-12 / (t[1] - t[0]) + 0.5)
                    stride = int(grid / (t[1] - t[0]) + 0.5)
                    line = sprintf("V%s %s 0 PWL(", name, name)
                    for (k = 0; k < periods; k++)
                        for (j = first; j < n - 1; j += stride) {
                            line = line sprintf(" %.5e %.6g", k * 250e-12 + t[j] - t[first], v[j])
                            if (length(line) > 900) { print line; line = "+" }
                        }
                    print line ")"
                }' "$dir/rx_clock_waves.txt" || fail "cannot replay $1 from rx_clock_waves.txt"
        }
        rx_replay i 1 > "$dir/rx_noise_source_i.txt"
        rx_replay far_b 2 > "$dir/rx_noise_source_far.txt"
        {
            awk 'tolower($1) == ".subckt" { on = ($2 == "rx_noise_phase_mix_stage") }
                on && /^[NR]/ && tolower($1) !~ /^(nign|nigp|nicp|nicn|ncmp1[a-z]+)$/ { print "rx_noise_phase_mix_stage", $1 }' "$rx_cells"
            awk 'tolower($1) == ".subckt" { on = ($2 == "slicer_clock_buffer") }
                on && /^N/ && tolower($1) !~ /^(nip|nin)$/ { print "slicer_clock_buffer", $1 }' "$netlist"
        } > "$dir/rx_noise_devices.txt"
        rx_conductances=$(awk '{ path = ($1 == "slicer_clock_buffer" ? "xsclk" : "xphase"); d = tolower($2)
            if (d ~ /^n/) printf "@n.%s.%s[gm] @n.%s.%s[gds] ", path, d, path, d }' "$dir/rx_noise_devices.txt")
        awk '{ path = ($1 == "slicer_clock_buffer" ? "xsclk" : "xphase"); d = tolower($2)
            if (d ~ /^r/) printf "let value = @r.%s.%s[resistance]\necho \"resistance r.%s.%s $&value\"\n", path, d, path, d }' \
            "$dir/rx_noise_devices.txt" > "$dir/rx_noise_resistances.txt"
        rx_transient_deck() {
            local groups=$1 cells=$2 cuts=$3 stop=$4
            sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$cells|" -e "s|@CUTS@|$cuts|" \
                -e "s|@MIX@|$rx_mix_line|" \
                -e "s|@BUFFER@|$(buffer_line sclk far_b "")|" -e "s|@STOP@|$stop|" -e "s|@TMAX@|5p|" \
                -e "s|@CONDUCTANCES@|$rx_conductances|g" \
                -e "/^@I_SOURCE@$/r $dir/rx_noise_source_i.txt" -e "/^@FAR_SOURCE@$/r $dir/rx_noise_source_far.txt" \
                -e "/^@RESISTANCES@$/r $dir/rx_noise_resistances.txt" -e "/^@[A-Z_]*_SOURCE@$/d" -e "/^@RESISTANCES@$/d" \
                "$decks/rx_noise_transient.sp" |
                awk -v groups=" $groups " '/^\* @group /{ inside = 1; keep = 0; for (i = 3; i <= NF; i++) if (index(groups, " " $i " ")) keep = 1; next }
                    /^\* @end$/ { inside = 0; next } !inside || keep'
        }
        rx_transient_deck "quiet mix buffer" "$netlist" "$rx_cells" 750p > "$dir/rx_noise_quiet.sp"
        run_deck rx_noise_quiet
        grep -q "^transient_done" "$dir/rx_noise_quiet.log" || fail "rx_noise_quiet did not finish"

        # Copy a netlist with a noise source beside every listed device, its density taken over the quiet
        # run's last period.
        rx_noisy_copy() {
            awk -v grid=$rx_grid -v periods=$rx_periods -v seed="$2" \
                -v nsat="$(thermal_of n_saturated)" -v psat="$(thermal_of p_saturated)" -v nlin="$(thermal_of n_linear)" \
                -v plin="$(thermal_of p_linear)" -v resistor="$(thermal_of resistor)" -v devices="$dir/rx_noise_devices.txt" \
                -v quiet="$dir/rx_noise_quiet.log" -v table="$dir/rx_noise_conductance.txt" '
                function gauss(    u, v) { do u = rand(); while (u == 0); v = rand(); return sqrt(-2 * log(u)) * cos(6.283185307179586 * v) }
                function fail(text) { print text > "/dev/stderr"; failed = 1; exit 1 }
                BEGIN {
                    srand(seed)
                    while ((getline line < devices) > 0) { split(line, f, " "); want[f[1] " " tolower(f[2])] = 1 }
                    while ((getline line < quiet) > 0) if (line ~ /^resistance /) { split(line, f, " "); ohms[f[2]] = f[3] }
                    if ((getline line < table) <= 0) fail("no conductance table")
                    columns = split(line, name, " ")
                    for (i = 1; i <= columns; i++) column[name[i]] = i
                    while ((getline line < table) > 0) { rows++; count = split(line, f, " "); time[rows] = f[1]; for (i = 2; i <= count; i++) value[rows, i] = f[i] }
                    slots = int(250e-12 / grid + 0.5)
                    points = int(periods * 250e-12 / grid + 0.5)
                }
                tolower($1) == ".subckt" { cell = $2 }
                { print }
                /^[NR]/ && ((cell " " tolower($1)) in want) {
                    device = tolower($1)
                    path = (cell == "slicer_clock_buffer" ? "xsclk" : "xphase")
                    row = 1
                    for (m = 0; m < slots; m++) {
                        if (device ~ /^r/) {
                            if (!(("r." path "." device) in ohms)) fail("no resistance for " device)
                            density[m] = resistor / ohms["r." path "." device]
                            continue
                        }
                        at = 500e-12 + m * grid
                        gm_column = column["@n." path "." device "[gm]"]
                        gds_column = column["@n." path "." device "[gds]"]
                        if (!gm_column || !gds_column) fail("no conductance for " device)
                        while (row < rows && time[row + 1] <= at) row++
                        if (row >= rows) fail("the conductance table ends before " at)
                        w = (at - time[row]) / (time[row + 1] - time[row])
                        gm = value[row, gm_column] + w * (value[row + 1, gm_column] - value[row, gm_column])
                        gds = value[row, gds_column] + w * (value[row + 1, gds_column] - value[row, gds_column])
                        saturated = ($0 ~ /pmos_lvt/ ? psat : nsat) * (gm < 0 ? -gm : gm)
                        linear = ($0 ~ /pmos_lvt/ ? plin : nlin) * (gds < 0 ? -gds : gds)
                        density[m] = saturated > linear ? saturated : linear
                    }
                    line = sprintf("Inoise_%s %s %s PWL(", $1, $2, (device ~ /^r/ ? $3 : $4))
                    for (j = 0; j <= points; j++) {
                        line = line sprintf(" %.4e %.4e", j * grid, sqrt(density[j % slots] / (2 * grid)) * gauss())
                        if (length(line) > 900) { print line; line = "+" }
                    }
                    print line ")"
                }
                END { if (failed) exit 1 }' "$1"
        }
        rx_noisy_copy "$netlist" 17 > "$dir/rx_noise_netlist_noisy.spice" || fail "cannot write the noisy netlist"
        rx_noisy_copy "$rx_cells" 29 > "$dir/rx_noise_cells_noisy.spice" || fail "cannot write the noisy receive cells"
        [ "$(grep -c '^Inoise_' "$dir/rx_noise_netlist_noisy.spice" "$dir/rx_noise_cells_noisy.spice" | awk -F: '{ s += $2 } END { print s }')" = \
            "$(wc -l < "$dir/rx_noise_devices.txt")" ] || fail "not every noisy device got its source"
        for part in mix buffer; do
            rx_transient_deck "$part noisy_$part" "$dir/rx_noise_netlist_noisy.spice" "$dir/rx_noise_cells_noisy.spice" \
                "$(awk -v p=$rx_periods 'BEGIN { printf "%.0fp", p * 250 + 150 }')" > "$dir/rx_noise_noisy_$part.sp"
            run_deck "rx_noise_noisy_$part"
            grep -q "^transient_done" "$dir/rx_noise_noisy_$part.log" || fail "rx_noise_noisy_$part did not finish"
        done

        # Pair every input crossing after the first period with the output crossing that follows it. The runs
        # go on for 150 ps after the last replayed edge, so that the mixing stage's last output at ss_hot is in.
        rx_edge_delays() {
            awk -v input="$2" -v input_level="$3" -v output="$4" -v output_level="$5" '
                function crossings(c, level, at, way,    i, n, a, b) {
                    for (i = 2; i <= rows; i++) {
                        a = v[i - 1, c] - level
                        b = v[i, c] - level
                        if ((a < 0 && b >= 0) || (a > 0 && b <= 0)) { n++; at[n] = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b); way[n] = b > a ? "rise" : "fall" }
                    }
                    return n
                }
                NR == 1 { next }
                { rows++; t[rows] = $1; for (i = 2; i <= NF; i++) v[rows, i - 1] = $i }
                END {
                    inputs = crossings(input, input_level, tin, way)
                    outputs = crossings(output, output_level, tout, unused)
                    j = 1
                    for (i = 1; i <= inputs; i++) {
                        if (tin[i] < 250e-12) continue
                        while (j <= outputs && tout[j] <= tin[i]) j++
                        if (j > outputs) exit 1
                        if (i < inputs && tout[j] >= tin[i + 1]) exit 1
                        printf "edge_delay_%s_s %.6e\n", way[i], tout[j] - tin[i]
                    }
                }' "$dir/rx_noise_edges_$1.txt"
        }

        # every stage in path order, its source named
        rx_table=$dir/rx_jitter_table.txt
        printf "supply_step_v %s\nsupply_rms_v 0.002\n" $step > "$rx_table"
        while read -r stage method group own here last; do
            if [ "$method" = noise ]; then
                jitter_stage "$rx_table" "$stage" "$(rx_stage_noise "rx_noise_$group" "$stage" "$own")" rx_clock "$here" "$last"
                continue
            fi
            {
                echo "stage $stage"
                case $stage in
                    phase_mix) rx_edge_delays mix 1 "$(mean_of it)" 2 "$(mean_of g)" ;;
                    buffer_output) rx_edge_delays buffer 2 "$(mean_of n1)" 3 "$(mean_of sclk)" ;;
                esac || fail "the edges of $stage do not pair in rx_noise_noisy_*"
                for edge in r f; do
                    for run in low high; do
                        awk -v w="$([ $edge = r ] && echo rise || echo fall)" -v r="$run" \
                            -v a="$(measure "rx_clock_$run" "cross_${here}_$edge")" -v b="$(measure "rx_clock_$run" "cross_${last}_$edge")" \
                            'BEGIN { if (a <= b) exit 1; printf "delay_%s_%s_s %.6e\n", w, r, a - b }' ||
                            fail "$stage crosses before its input in rx_clock_$run"
                    done
                done
            } >> "$rx_table"
        done <<'STAGES'
receiver noise front x(rx|pad|term)\.[a-z0-9]+ rxo pad
quadrature_first noise front xquad\.(nbp|nbn|rcr|niap|nian|nidp|nidn) i1 rxo
quadrature_second noise second xquad\.(ni2p|ni2n) i2 i1
quadrature_third noise third xquad\.(ni3p|ni3n) i i2
phase_split noise mix xphase\.xphase\.(nign|nigp) it i
phase_mix transient - - g it
phase_compare noise mix xphase\.xphase\.ncmp[a-z0-9]+ k g
phase_predrive noise predrive xpredrive\.(nl3p|nl3n|nprep|npren) s4 k
phase_drive noise drive xdrive\.(ndrvp|ndrvn)|xspine\.xspine_a\.[a-z0-9]+|xspine\.xload_a[a-z0-9]+\.[a-z0-9]+ spine s4
buffer_input noise buffer xspine\.xsclk\.(nip|nin)|xspine\.xspine_b\.[a-z0-9]+|xspine\.xload_b[a-z0-9]+\.[a-z0-9]+ n1 spine
buffer_output transient - - sclk n1
STAGES
        echo "model_tables: receive clock path, per-stage noise at each crossing, transient noise for phase_mix and buffer_output"
        sum_jitter rx "$rx_table"
        rx_rj=$(awk '$1 == "rj_ps" && $2 == "=" { printf "%.6e", $3 * 1e-12 }' "$dir/rx_jitter.out")
        [ -n "$rx_rj" ] || fail "no rj_ps in rx_jitter.out"

        rx_table=$dir/rx_supply_table.txt
        echo "stage rise_low_s rise_high_s fall_low_s fall_high_s" > "$rx_table"
        number=0
        while read -r stage here last; do
            number=$((number + 1))
            row=""
            for edge in r f; do
                for run in low high; do
                    stage_out=$(measure "rx_clock_$run" "cross_${here}_$edge") || exit 1
                    stage_in=$(measure "rx_clock_$run" "cross_${last}_$edge") || exit 1
                    delay=$(awk -v a="$stage_out" -v b="$stage_in" 'BEGIN { if (a <= b) exit 1; printf "%.6e", a - b }') ||
                        fail "$stage crosses before its input in rx_clock_$run"
                    row="$row $delay"
                done
            done
            echo "$number$row" >> "$rx_table"
            echo "model_tables: receive stage $number $stage, delays$row"
        done <<'STAGES'
receiver rxo pad
quadrature_first i1 rxo
quadrature_second i2 i1
quadrature_third i i2
phase_split it i
phase_mix g it
phase_compare k g
phase_predrive s4 k
phase_drive spine s4
buffer_input n1 spine
buffer_output sclk n1
STAGES
        "$tool" supply --in "$rx_table" --step $step --rms 0.002 > "$dir/rx_supply.out" ||
            { cat "$dir/rx_supply.out" >&2; fail "receive supply jitter failed"; }
        sed 's/^/  /' "$dir/rx_supply.out"
        rx_supply_jitter=$(awk '$1 == "supply_jitter_ps" && $2 == "=" { printf "%.6e", $3 * 1e-12 }' "$dir/rx_supply.out")
        [ -n "$rx_supply_jitter" ] || fail "no supply_jitter_ps in rx_supply.out"
        echo "rx_random_jitter_included = 1"
    fi

    # write every term with its source
    {
        echo "# jitter.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit"
        echo "# Every term was measured at this corner, and its source follows it."
        echo "duty_error_s = $duty  # slicer clock high time less half its period at code 0, rx_clock_nominal"
        echo "period_jitter_s = $period_jitter  # largest less smallest slicer clock period over 4 periods, rx_clock_nominal"
        if [ $random = 1 ]; then
            echo "random_terms = 1"
            echo "rx_random_jitter_included = 1"
            echo "rj_tx_s = $tx_rj  # per-stage noise over crossing slew, transmit clock path to the mux pins, in quadrature"
            echo "rj_rx_s = $rx_rj  # the same for the receive path, pad to slicer clock at code 0, phase_mix and buffer_output by transient noise, in quadrature"
            echo "supply_tx_s = $tx_supply_jitter  # per-stage delay change with supply times supply_rms_v, transmit path, added linearly"
            echo "supply_rx_s = $rx_supply_jitter  # the same for the receive path, pad to slicer clock at code 0, rx_clock_low and rx_clock_high"
            echo "supply_rms_v = 0.002  # stated supply noise on the clock supplies"
        else
            echo "random_terms = 0  # the lane deck has no noise, so the model it is compared with takes none"
        fi
    } > "$dir/jitter.txt"
    grep -v "^#" "$dir/jitter.txt" | sed 's/^/model_tables: /'
fi

# every table must be there
for table in $tables; do
    [ -s "$dir/$table.txt" ] || fail "$table.txt was not written"
done

echo "model_tables: done"
awk -v a="$start_cpu" -v b="$(children_cpu)" -v t="$ticks" 'BEGIN { printf "tables_cpu_seconds = %.0f\n", (b - a) / t }'
