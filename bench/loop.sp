Invarail loop gain, broken at SENSE and at E

.include "$ROOT/netlist/invarail.spice"
.include "$ROOT/bench/loop_split.inc"

* Each copy has its own supply and reference, so the injections of one
* copy never reach another through a shared source impedance.
.param load=0

* Loads are resistors set for each current at 1.8 V. A current sink let the
* operating point settle with VOUT below ground at 1 mA.

* Break at SENSE, voltage injection
Vsupply1 supply1 0 {vdd}
Rsupply1 supply1 vin1 1
Vreference1 reference1 0 {vref}
Rreference1 reference1 vref1 1k
X1 vin1 vout1 sense1 0 vref1 low1 low1 ok1 invarail
Vinject1 sense1 vout1 dc 0 ac 1
Cout1 vout1 esr1 1u
Resr1 esr1 0 20m
Rload1 vout1 0 {1.8/max(load, 1n)}
Rlow1 low1 0 10k

* Break at SENSE, current injection
Vsupply2 supply2 0 {vdd}
Rsupply2 supply2 vin2 1
Vreference2 reference2 0 {vref}
Rreference2 reference2 vref2 1k
X2 vin2 vout2 sense2 0 vref2 low2 low2 ok2 invarail
Vdrive2 vout2 node2 0
Iinject2 0 node2 dc 0 ac 1
Vreturn2 node2 sense2 0
Cout2 vout2 esr2 1u
Resr2 esr2 0 20m
Rload2 vout2 0 {1.8/max(load, 1n)}
Rlow2 low2 0 10k

* Break at E, voltage injection
Vsupply3 supply3 0 {vdd}
Rsupply3 supply3 vin3 1
Vreference3 reference3 0 {vref}
Rreference3 reference3 vref3 1k
X3 vin3 vout3 vout3 0 vref3 low3 low3 ok3 amp3 buffer3 invarail_split
Vinject3 buffer3 amp3 dc 0 ac 1
Cout3 vout3 esr3 1u
Resr3 esr3 0 20m
Rload3 vout3 0 {1.8/max(load, 1n)}
Rlow3 low3 0 10k

* Break at E, current injection
Vsupply4 supply4 0 {vdd}
Rsupply4 supply4 vin4 1
Vreference4 reference4 0 {vref}
Rreference4 reference4 vref4 1k
X4 vin4 vout4 vout4 0 vref4 low4 low4 ok4 amp4 buffer4 invarail_split
Vdrive4 amp4 node4 0
Iinject4 0 node4 dc 0 ac 1
Vreturn4 node4 buffer4 0
Cout4 vout4 esr4 1u
Resr4 esr4 0 20m
Rload4 vout4 0 {1.8/max(load, 1n)}
Rlow4 low4 0 10k

.control
* Combine both injections into the loop gain at each break
foreach current 0 1u 3u 10u 30u 100u 1m 2m 5m 10m 20m
  alterparam load = $current
  reset
  ac dec 20 1 100Meg
  let sense_v = -v(vout1)/v(sense1)
  let sense_i = -i(Vdrive2)/i(Vreturn2)
  let sense_t = (sense_v*sense_i - 1)/(sense_v + sense_i + 2)
  let e_v = -v(amp3)/v(buffer3)
  let e_i = -i(Vdrive4)/i(Vreturn4)
  let e_t = (e_v*e_i - 1)/(e_v + e_i + 2)
  let sense_db = db(sense_t)
  let sense_deg = 180/pi*cph(sense_t)
  let e_db = db(e_t)
  let e_deg = 180/pi*cph(e_t)
  meas ac sense_cross when sense_db=0 fall=1
  meas ac sense_phase find sense_deg at=$&sense_cross
  meas ac e_cross when e_db=0 fall=1
  meas ac e_phase find e_deg at=$&e_cross

  * Wrap each phase into (-360, 0], so a loop that starts inverted reads as unstable
  if sense_phase > 0
    let sense_phase = sense_phase - 360
  end
  if e_phase > 0
    let e_phase = e_phase - 360
  end
  let sense_margin = 180 + sense_phase
  let e_margin = 180 + e_phase
  echo "load $current A: SENSE crosses at $&sense_cross Hz, E at $&e_cross Hz"
  echo "phase_margin_deg = $&sense_margin"
  echo "phase_margin_deg = $&e_margin"
  destroy all
end
.endc
.end
