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
