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
