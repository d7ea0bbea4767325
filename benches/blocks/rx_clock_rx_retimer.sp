retimer testbench
.include header.spice
.include cells.spice
.include kit_cells.spice

.param tdec=40p

* supply and clocks
Vdd vdd 0 {vdd}
Vck ckx 0 PULSE(0 {vdd} 140p 30p 30p 220p 500p)
Vckb ckbx 0 PULSE(0 {vdd} 390p 30p 30p 220p 500p)
Rck ckx ck 200
Rckb ckbx ckb 200

* slicer-like data, decisions every 250 ps
Vd dx 0 PWL(0 {1*vdd} {tdec+240p} {1*vdd} {tdec+260p} {0*vdd} {tdec+490p} {0*vdd} {tdec+510p} {1*vdd} {tdec+740p} {1*vdd} {tdec+760p} {1*vdd} {tdec+990p} {1*vdd} {tdec+1010p} {0*vdd} {tdec+1240p} {0*vdd} {tdec+1260p} {0*vdd} {tdec+1490p} {0*vdd} {tdec+1510p} {1*vdd} {tdec+1740p} {1*vdd} {tdec+1760p} {0*vdd} {tdec+1990p} {0*vdd} {tdec+2010p} {1*vdd})
Rd dx d 500

* block and its logic loads
Xr d ck ckb q0 q1 vdd 0 rx_retimer
Xl0 0 vdd q0 l0 INVx1_ASAP7_75t_L
Xl1 0 vdd q1 l1 INVx1_ASAP7_75t_L

.control
let failures = 0
foreach delay 25p 90p
  alterparam tdec = $delay
  reset
  echo "rx_retimer: decisions settle $delay after the slicer clock"
  tran 1p 2.4n
  meas tran vsupply avg v(vdd) from=0 to=2n
  let vh = vsupply/2

  * sample both outputs 200 ps after each clock rise
  meas tran a0 find v(q0) at=355p
  meas tran a1 find v(q0) at=855p
  meas tran a2 find v(q0) at=1355p
  meas tran a3 find v(q0) at=1855p
  meas tran b0 find v(q1) at=605p
  meas tran b1 find v(q1) at=1105p
  meas tran b2 find v(q1) at=1605p
  meas tran b3 find v(q1) at=2105p

  * sample both outputs again 10 ps before the next clock edge starts
  meas tran h0 find v(q0) at=630p
  meas tran h1 find v(q0) at=1130p
  meas tran h2 find v(q0) at=1630p
  meas tran h3 find v(q0) at=2130p
  meas tran k0 find v(q1) at=880p
  meas tran k1 find v(q1) at=1380p
  meas tran k2 find v(q1) at=1880p
  meas tran k3 find v(q1) at=2380p

  * compare with the even bits 1 1 0 1 and the odd bits 0 1 0 0
  let wrong = (a0 lt vh) + (a1 lt vh) + (a2 gt vh) + (a3 lt vh) + (b0 gt vh) + (b1 lt vh) + (b2 gt vh) + (b3 gt vh)
  let wrong = wrong + (h0 lt vh) + (h1 lt vh) + (h2 gt vh) + (h3 lt vh) + (k0 gt vh) + (k1 lt vh) + (k2 gt vh) + (k3 gt vh)

  * find the largest droop of an output over its hold window
  let droop = 0
  let change = abs(h0 - a0)
  if change gt droop
    let droop = change
  end
  let change = abs(h1 - a1)
  if change gt droop
    let droop = change
  end
  let change = abs(h2 - a2)
  if change gt droop
    let droop = change
  end
  let change = abs(h3 - a3)
  if change gt droop
    let droop = change
  end
  let change = abs(k0 - b0)
  if change gt droop
    let droop = change
  end
  let change = abs(k1 - b1)
  if change gt droop
    let droop = change
  end
  let change = abs(k2 - b2)
  if change gt droop
    let droop = change
  end
  let change = abs(k3 - b3)
  if change gt droop
    let droop = change
  end
  let droop_mv = droop*1e3
  print droop_mv
  if wrong gt 0
    echo "rx_retimer: $&wrong wrong bits"
    let failures = failures + 1
  end

  * time the q0 fall after the third ck rise
  let tck = -1
  let tq = -1
  meas tran tck when v(ck)=$&vh rise=3
  meas tran tq when v(q0)=$&vh fall=1 td=$&tck
  if (tck lt 0) | (tq lt 0)
    echo "rx_retimer: a measure found no edge"
    let failures = failures + 1
  end
  let clk_to_q = (tq - tck)*1e12
  print clk_to_q
end
echo "rx_retimer_clk_to_q_ps = $&clk_to_q"
echo "rx_retimer_droop_mv = $&droop_mv"
echo "failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc
.end
