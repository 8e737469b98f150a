Invarail buffer peaking

.include "$ROOT/netlist/invarail.spice"
.include "$ROOT/bench/loop_split.inc"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k
.param load=0

* Regulator opened at E, the amplifier holds the operating point through a probe.
* The load is a resistor set for each current at 1.8 V, as in the loop bench.
X1 vin vout vout 0 vref low low ok amp buffer invarail_split
Vprobe buffer amp dc 0 ac 1
Cout vout esr 1u
Resr esr 0 20m
Rload vout 0 {1.8/max(load, 1n)}
Rlow low 0 10k

.control
* Peaking of G over the buffer input, above its low-frequency value
foreach current 0 1u 10u 100u 1m 5m 20m
  alterparam load = $current
  reset
  ac dec 20 10 100Meg
  let gain = db(v(x1.g)/v(buffer))
  meas ac gain_low find gain at=10
  meas ac gain_peak max gain
  let peaking = gain_peak - gain_low
  echo "peaking_db = $&peaking"
  destroy all
end
.endc
.end
