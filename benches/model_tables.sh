#!/bin/bash
# Model tables at one corner
# usage: bash benches/model_tables.sh [--random] DIR
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/common.sh"
refuse_settings model_tables MODEL_TABLES_TMAX MODEL_TABLES_DAC_EVERY MODEL_TABLES_SEEDS MODEL_TABLES_RX_TMAX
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
wanted pulse && cells="$cells BUFx2_ASAP7_75t_L"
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

# Drive one plane input. A pulse comes from five BUFx2 in parallel (30 output fins, near the
# 32-fin output inverter of mux4), and a static plane is held through 200 ohm.
plane() {
    local net=$1 mode=$2 back i
    case $mode in
        low) printf "V%s_source %s_source 0 0\nR%s %s_source %s 200\n" "$net" "$net" "$net" "$net" "$net" ;;
        pulse | notch)
            if [ "$mode" = notch ]; then
                back=$notch_back
                echo "V${net}_source ${net}_source 0 PWL(0 {vdd} 40p {vdd} 60p 0 ${back}p 0 $((back + 20))p {vdd})"
            else
                [[ $net == *lsb ]] && back=$lsb_back || back=$msb_back
                echo "V${net}_source ${net}_source 0 PWL(0 0 40p 0 60p {vdd} ${back}p {vdd} $((back + 20))p 0)"
            fi
            for i in 1 2 3 4 5; do
                echo "Xbuf_${net}_$i 0 vdd ${net}_source $net BUFx2_ASAP7_75t_L"
            done
            ;;
    esac
}

# Sources rise at 40 ps with 20 ps edges. The bank rises and falls at different speeds, so a
# short run first measures each input's width from 125 ps source pulses, and the later edge of
# every source is then moved to make the pulse at the driver input one UI wide.
msb_back=165
lsb_back=165
notch_back=165
span=2.0e-9
stop=2.15n
tmax=${MODEL_TABLES_TMAX:-2p}

# write the stimulus of one victim run
victim_stimulus() {
    local msb=$1 lsb=$2 msb_post=$3 lsb_post=$4 post_code=$5
    echo "* $6"
    echo ".param weight_code=8 pull_code=8"
    driver_instance driver "" tx_pin "$post_code"
    plane msb "$msb"
    plane lsb "$lsb"
    plane msb_post "$msb_post"
    plane lsb_post "$lsb_post"
}

# run one pulse
pulse_run() {
    local name=$1 deck=$2 probe=$3
    rm -f "$dir/run_$name.txt"
    fill "$decks/$deck.sp" -e "s|@STIMULUS@|stimulus_$name.spice|" -e "s|@STOP@|$stop|" -e "s|@TMAX@|$tmax|" \
        -e "s|@OUT@|run_$name.txt|" -e "s|@PROBE@|$probe|" > "$dir/pulse_$name.sp"
    run_deck "pulse_$name"
    [ -s "$dir/run_$name.txt" ] || fail "pulse_$name wrote no waveform"
}

if wanted pulse; then
    echo "model_tables: pulses, largest step $tmax, resampled every 1 ps"
    victim_stimulus pulse pulse notch notch 1 "input widths" > "$dir/stimulus_widths.spice"
    fill "$decks/widths.sp" -e "s|@STIMULUS@|stimulus_widths.spice|" > "$dir/widths.sp"
    run_deck widths
    for name in msb lsb notch; do
        width=$(awk -v n="width_$name" '$1 == n && $2 == "=" { print $3; exit }' "$dir/widths.log")
        [[ $width =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no width_$name in widths.log"
        back=$(awk -v w="$width" 'BEGIN { printf "%.0f", 165 + 125 - w * 1e12 }')
        awk -v b="$back" 'BEGIN { exit !(b > 140 && b < 190) }' || fail "width_$name of $width s is far from one UI"
        printf -v "${name}_back" "%s" "$back"
        echo "model_tables: $name input $(awk -v w="$width" 'BEGIN { printf "%.1f", w * 1e12 }') ps wide from a 125 ps source, source edge moved to ${back} ps"
    done

    victim_stimulus pulse low low low 0 "MSB plane pulse" > "$dir/stimulus_msb.spice"
    pulse_run msb pulse msb
    victim_stimulus low pulse low low 0 "LSB plane pulse" > "$dir/stimulus_lsb.spice"
    pulse_run lsb pulse lsb
    victim_stimulus pulse pulse low low 0 "both planes at once, for the superposition check" > "$dir/stimulus_both.spice"
    pulse_run both pulse msb

    # The post slice drives the inverse of its post planes, so they are held high and dropped for one UI.
    victim_stimulus low low notch notch 1 "post slice 1, both legs high for one UI" > "$dir/stimulus_post.spice"
    pulse_run post pulse msb_post

    # the neighbour's own driver goes from level 0 to level 3, the victim holds level 0
    {
        echo "* neighbour a full swing, victim at level 0"
        echo ".param weight_code=8 pull_code=8"
        driver_instance driver "" tx_pin 0
        plane msb low
        plane lsb low
        plane msb_post low
        plane lsb_post low
        driver_instance neighbour na_ na_pin 0
        plane na_msb pulse
        plane na_lsb pulse
        plane na_msb_post low
        plane na_lsb_post low
    } > "$dir/stimulus_xtalk.spice"
    pulse_run xtalk xtalk na_msb

    "$tool" pulse --vdd "$vdd" --ui 125e-12 --step 1e-12 --span $span --msb "$dir/run_msb.txt" --lsb "$dir/run_lsb.txt" \
        --post "$dir/run_post.txt" --xtalk "$dir/run_xtalk.txt" --both "$dir/run_both.txt" --out "$dir/pulse.txt" \
        --note "pulse.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit" \
        --note "$driver_cell of circuits/tx_lane.sp with its pad, channel3, far pad, 50 ohm and 15.4 fF for six slicer inputs" \
        --note "Plane inputs come from five BUFx2_ASAP7_75t_L in parallel, post code 0 except post slice 1 in post, both trim fields at 8." \
        --note "Every source rises at 40 ps with a 20 ps edge, and its later edge is placed for one UI at the driver input." \
        --note "Time 0 is the MSB input crossing vdd/2 in the msb run, and every column is read from that time." \
        --note "Each column is its run minus that run's operating point with every input static." \
        --note "Transient with a largest step of $tmax, resampled linearly every 1 ps." \
        --note "xtalk: neighbour a's own $driver_cell from level 0 to level 3, the victim's at level 0." \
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
    rx_stop=5n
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
        make_path "$root/benches/clock/bias.sp" > "$dir/tx_bias.sp"
        run_deck tx_bias
        make_path "$root/benches/clock/noise.sp" | sed -e "s|@FAR_CM@|$(measure tx_bias far_cm)|g" \
            -e "s|@MID_BIAS@|$(measure tx_bias mid_bias)|" -e "s|@OUT_BIAS@|$(measure tx_bias out_bias)|" \
            -e "s|@PIN_CAP@|$(measure tx_pin pin_cap)|g" > "$dir/tx_noise.sp"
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
converter_inverter xconvs\.(ndown1p|ndown1n|nup1p|nup1n) inv amp
converter_output xconvs\.(ndown2p|ndown2n|nup2p|nup2n|nkeepdownp|nkeepdownn|nkeepupp|nkeepupn) out inv
chain_first xchaina\.(ndown1|nup1) mid out
chain_second xchainb\.(ndown2|nup2) pin mid
STAGES
        echo "model_tables: transmit clock path, per-stage noise at each crossing"
        "$build/bin/clock_jitter_sum" "$tx_table" > "$dir/tx_jitter.out" || { cat "$dir/tx_jitter.out" >&2; fail "transmit jitter sum failed"; }
        sed 's/^/  /' "$dir/tx_jitter.out"

        # Fail on a stage above 5 ps rms. A stage whose operating point is not at its crossing, such as a
        # cross-coupled pair held at its metastable point, shows a small-signal gain far above its switching gain.
        awk '$1 ~ /^[a-z_]+$/ && NF == 5 && $4 + 0 > 5 { print $1, $4; bad = 1 } END { exit bad }' "$dir/tx_jitter.out" > "$dir/tx_unphysical.txt" ||
            fail "stages of the tx clock path above 5 ps rms, not biased at their crossing: $(tr '\n' ' ' < "$dir/tx_unphysical.txt")"
        for figure in rj_ps supply_jitter_ps; do
            value=$(awk -v n=$figure '$1 == n && $2 == "=" { printf "%.6e", $3 * 1e-12 }' "$dir/tx_jitter.out")
            [ -n "$value" ] || fail "no $figure in tx_jitter.out"
            printf -v "tx_${figure%_ps}" "%s" "$value"
        done

        # Leave out the receive path's random term. The interpolator's comparator and the slicer clock
        # buffer's aligners latch, so they have no operating point at their crossing and .noise gives
        # hundreds of ps there. The supply term comes from the transients and is kept.
        rx_reason="the interpolator comparator and the slicer clock buffer aligners latch and have no operating point at their crossing"
        echo "model_tables: receive random jitter left out of the sum, because $rx_reason" >&2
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
        echo "rx_random_jitter_included = 0"
    fi

    # write every term with its source
    {
        echo "# jitter.txt, generated by benches/model_tables.sh at $corner (vdd $vdd V), do not edit"
        echo "# Every term was measured at this corner, and its source follows it."
        echo "duty_error_s = $duty  # slicer clock high time less half its period at code 0, rx_clock_nominal"
        echo "period_jitter_s = $period_jitter  # largest less smallest slicer clock period over 4 periods, rx_clock_nominal"
        if [ $random = 1 ]; then
            echo "random_terms = 1"
            echo "rx_random_jitter_included = 0  # no receive random term, because $rx_reason"
            echo "rj_tx_s = $tx_rj  # per-stage noise over crossing slew, transmit clock path to the mux pins, in quadrature"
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
