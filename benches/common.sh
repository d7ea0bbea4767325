# Shared bench helpers

# write an ngspice start-up file: one thread and the kit's device model
write_spiceinit() {
  cat > "$1/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
}

# Settings that change a figure. They serve runs outside sign-off only.
figure_settings=(LANE_WORDS MODEL_SYMBOLS MODEL_TABLES_ONLY MODEL_TABLES_DAC_EVERY
    MODEL_TABLES_SEEDS MODEL_TABLES_RX_TMAX RX_DELAY_STRIDE RX_DELAY_TMAX WIRE_SCALE)

# Stop a sign-off run (SIGNOFF_DIR set) that finds a named setting, or any figure setting when none is
# named, in its environment. A bench checks them all before it sets some for the scripts it calls, so
# a called script names only the settings that no caller makes.
refuse_settings() {
    local bench=$1 name
    shift
    [ -n "${SIGNOFF_DIR:-}" ] || return 0
    [ $# -gt 0 ] || set -- "${figure_settings[@]}"
    for name in "$@"; do
        if [ -n "${!name+set}" ]; then
            echo "$bench: $name is set, and a sign-off run takes no setting that changes a figure" >&2
            exit 2
        fi
    done
}

# Fill the converter crossing levels into the transmit clock bias deck. READ is the caller's measure
# function (run name, measure name), and PATH names the nominal path run. A level is the mean of the
# rising and falling crossings.
fill_tx_bias() {
    local read=$1 path=$2 stage rise fall level
    local args=()
    for stage in amp inv out; do
        rise=$("$read" "$path" "level_${stage}_r") || return 1
        fall=$("$read" "$path" "level_${stage}_f") || return 1
        level=$(awk -v a="$rise" -v b="$fall" 'BEGIN { printf "%.6e", (a + b) / 2 }')
        args+=(-e "s|@${stage^^}_LEVEL@|$level|g")
    done
    sed "${args[@]}"
}

# Fill the holding levels into the transmit clock noise deck from the path, bias and pin runs.
fill_tx_noise() {
    local read=$1 path=$2 bias=$3 pin=$4 name value
    local args=()
    for name in far_cm mid_bias out_bias amp_cm inv_hold output_hold; do
        value=$("$read" "$bias" "$name") || return 1
        args+=(-e "s|@${name^^}@|$value|g")
    done
    value=$("$read" "$pin" pin_cap) || return 1
    args+=(-e "s|@PIN_CAP@|$value|g")
    fill_tx_bias "$read" "$path" | sed "${args[@]}"
}

# Worst distance, in mV, of a held stage's two nodes from their crossing level. Each input line is
# "stage held_p held_n crossing_rise crossing_fall" in volts, and the crossing level is the mean of
# the two crossings.
hold_offset_mv() {
    awk '
        function number(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
        NF != 5 || !number($2) || !number($3) || !number($4) || !number($5) {
            print "hold_offset_mv: unreadable line: " $0 > "/dev/stderr"; bad = 1; exit 1
        }
        {
            level = ($4 + $5) / 2
            for (k = 2; k <= 3; k++) {
                gap = $k - level
                if (gap < 0) gap = -gap
                if (gap > worst) worst = gap
            }
            lines++
            printf "%s held at %.4f and %.4f V, crossing at %.4f V\n", $1, $2, $3, level
        }
        END {
            if (bad) exit 1
            if (lines == 0) { print "hold_offset_mv: no stages" > "/dev/stderr"; exit 1 }
            printf "noise_hold_offset_mv = %.3f\n", worst * 1e3
        }'
}
