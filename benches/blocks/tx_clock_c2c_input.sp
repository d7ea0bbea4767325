* Converter and tap load input capacitance at 2 GHz
* Run with: benches/ngrun CORNER benches/blocks/tx_clock_c2c_input.sp RUNDIR c2c c2c_tap_load clock_chain
.include header.spice
.include cells.spice

Vclk vdd 0 {vdd}
Vss vss 0 0

* converter on its chains, each chain loaded with about the 5 fF of four mux4 clock pins
Vp p 0 dc 0.523 ac 1
Vn n 0 dc 0.523
Xconv p n outp outn vdd vss c2c
Xchainp outp ckp vdd vss clock_chain
Xchainn outn ckn vdd vss clock_chain
Cpinp ckp vss {5f*cap_scale}
Cpinn ckn vss {5f*cap_scale}

* tap load alone
Vtp tp 0 dc 0.523 ac 1
Vtn tn 0 dc 0.523
Xtap tp tn vdd vss c2c_tap_load

* chain held at its trip point
Vch ch 0 dc 0.337 ac 1
Xchain ch chout vdd vss clock_chain
Cpin chout vss {5f*cap_scale}

.control
op
ac lin 1 2e9 2e9
let c_converter = -imag(i(Vp))/(2*pi*2e9)
let c_tap_load = -imag(i(Vtp))/(2*pi*2e9)
let c_chain = -imag(i(Vch))/(2*pi*2e9)
print c_converter c_tap_load c_chain
.endc
.end
