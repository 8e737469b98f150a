Invarail pole probe

.include "$ROOT/netlist/invarail.spice"
.include "$ROOT/bench/loop_split.inc"

* Regulator opened at E, with the amplifier holding the operating point through a probe
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k
.param load=0
X1 vin vout vout 0 vref low low ok amp buffer invarail_split
Vprobe buffer amp dc 0 ac 1
Cout vout esr 1u
Resr esr 0 20m
Rload vout 0 {1.8/max(load, 1n)}
Rlow low 0 10k

.control
* Operating currents, stage gains and the poles at E and G at each load
foreach current 0 1u 10u 30u 100u 1m 5m 20m
  alterparam load = $current
  reset
  op
  let m1 = @m.x1.xamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
  let m5 = @m.x1.xamp.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
  let gm5 = @m.x1.xamp.xm5.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
  let m12 = @m.x1.xbuffer.xm12.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
  let ml5 = @m.x1.xbuffer.xml5.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
  let boost = @m.x1.xamp.xmd.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
  echo "load $current A: M1 $&m1 nA, M5 $&m5 nA, gm5 $&gm5 uS, M12 $&m12 nA, ML5 $&ml5 nA, boost $&boost nA"

  * Gain of the amplifier from FB to E, and of the buffer from E to G
  ac dec 20 1 10Meg
  let amp_gain = v(amp) / (v(vref) - v(x1.fb))
  let buffer_gain = v(x1.g) / v(buffer)
  let amp_db = db(amp_gain)
  let buffer_db = db(buffer_gain)
  meas ac amp_low find amp_db at=1
  meas ac buffer_low find buffer_db at=1
  let amp_corner = amp_low - 3
  let buffer_corner = buffer_low - 3
  let e_pole = -1
  let g_pole = -1
  meas ac e_pole when amp_db=$&amp_corner fall=1
  meas ac g_pole when buffer_db=$&buffer_corner fall=1
  echo "load $current A: amplifier $&amp_low dB, pole at E $&e_pole Hz, buffer $&buffer_low dB, pole at G $&g_pole Hz"
  destroy all
end
.endc
.end
