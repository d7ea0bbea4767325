receive clock pin capacitance
.include header.spice
.include cells.spice
.include kit_cells.spice

* supply and a full-swing ramp into every pin
Vdd vdd 0 {vdd}
Vtap tap 0 PWL(0 0 100p 0 120p {vdd})
Vbuf buf 0 PWL(0 0 100p 0 120p {vdd})
Vphase phase 0 PWL(0 0 100p 0 120p {vdd})
Vck ck 0 PWL(0 0 100p 0 120p {vdd})
Vd d 0 PWL(0 0 100p 0 120p {vdd})

* blocks, with the retimer's other pins held low
Xtap tap vdd 0 slicer_clock_tap_load
Xbuf buf k kb r0 r0b r1 r1b 0 0 0 vdd vdd 0 slicer_clock_buffer
Xphase phase 0 out 0 0 0 0 0 0 vdd 0 rx_phase_interpolator
Xck 0 ck 0 q0a q1a vdd 0 rx_retimer
Xd d 0 0 q0b q1b vdd 0 rx_retimer
Cout out 0 20f

.control
echo "rx_clock_pin_caps: transient"
tran 0.5p 400p
meas tran vsupply avg v(vdd) from=0 to=400p
foreach pin tap buf phase ck d
  meas tran q_$pin integ i(v$pin) from=90p to=350p
  let c_$pin = -q_$pin/vsupply*1e15
end
echo "slicer_clock_tap_load_in_ff = $&c_tap"
echo "slicer_clock_buffer_in_ff = $&c_buf"
echo "rx_phase_interpolator_i_ff = $&c_phase"
echo "rx_retimer_ck_ff = $&c_ck"
echo "rx_retimer_d_ff = $&c_d"
.endc
.end
