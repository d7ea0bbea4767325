* Signal pad with ESD

.subckt pad core pin vss

* bump and redistribution metal
Rbump core pin {0.5*res_scale} $ estimate, adds 1 % to the 50 Ohm source

* ESD diodes on the core side, pad metal and bump on the channel side
Cesd core vss {70f*cap_scale}
Cpad pin vss {50f*cap_scale}

.ends pad
