Invarail load step

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator, output capacitor and load
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k

* Load timing
* Step 1 rises from the settled point, step 2 shortly after a release,
* and step 3 while VOUT is still 15 mV high after the next release.
.param edge=1u
.param rise1=50u fall1=300u rise2=320u fall2=600u rise3=300m stop=400m
Iload vout 0 pwl(0 0 {rise1} 0 {rise1+edge} 20m {fall1} 20m {fall1+edge} 0
+ {rise2} 0 {rise2+edge} 20m {fall2} 20m {fall2+edge} 0
+ {rise3} 0 {rise3+edge} 20m {stop} 20m)

* Replica of M17 on its gate voltage, to read its current
Egate replica_gate 0 xdut.xovershoot.sense_gate 0 1
Edrain replica_drain 0 vout 0 1
Vreplica replica_drain replica_d 0
Xreplica replica_d replica_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097

.save v(vout) v(xdut.g) v(xdut.e) i(Vreplica)

.control
* Run once without the third edge, and find when VOUT has drained back to
* 15 mV above its settled no-load value. Only M17 and the divider drain 1 uF,
* so this takes tens of milliseconds. The step is capped at 10 us, and the
* load's corners are breakpoints, so the edges are still resolved.
tran 10u 200m 0 10u
meas tran vout_idle find v(vout) at=49u
let high = vout_idle + 0.015
let when15 = -1
meas tran when15 when v(vout)=$&high fall=1 from=601u

* Wake at half the overshoot instead when the release never lifts VOUT by 15 mV
if when15 < 0
  meas tran top2 max v(vout) from=600u to=2m
  let high = (vout_idle + top2) / 2
  meas tran when15 when v(vout)=$&high fall=1 from=601u
  echo "VOUT rose only $&top2 V after the release, so the third edge comes at half the overshoot"
end
let third_end = when15 + 300u
set third_rise = $&when15
set third_stop = $&third_end
echo "third rise placed at $third_rise s"

* Time the recovery to 10 mV, which may take longer than the run
let when10 = -1
let near = vout_idle + 0.010
meas tran when10 when v(vout)=$&near fall=1 from=601u
if when10 > 0
  let recovery = (when10 - 601u) * 1000
  echo "recovery_ms = $&recovery"
else
  echo "VOUT is not back within 10 mV of its no-load value after 200 ms"
end

* Run again with the third edge there
alterparam rise3 = $third_rise
reset
tran 0.1u $third_stop 0 10u

* Undershoot of each rising edge
meas tran vout_idle find v(vout) at=49u
meas tran low1 min v(vout) from=50u to=300u
meas tran low2 min v(vout) from=320u to=600u
meas tran low3 min v(vout) from=$third_rise to=$third_stop
let under1 = (vout_idle - low1) * 1000
let under2 = (vout_idle - low2) * 1000
let under3 = (vout_idle - low3) * 1000
echo "undershoot_mv = $&under1"
echo "undershoot_mv = $&under2"
echo "undershoot_mv = $&under3"

* Overshoot of each release and M17's peak current
meas tran vout_loaded find v(vout) at=299u
meas tran high1 max v(vout) from=300u to=320u
let over1 = (high1 - vout_loaded) * 1000
echo "overshoot_mv = $&over1"
meas tran high2 max v(vout) from=600u to=$third_rise
meas tran vout_loaded2 find v(vout) at=599u
let over2 = (high2 - vout_loaded2) * 1000
echo "overshoot_mv = $&over2"
meas tran m17_peak max i(Vreplica) from=600u to=$third_rise
let m17_ua = m17_peak * 1e6
echo "m17_peak_ua = $&m17_ua"
.endc

* Settling and second dip of the first edge, on the second run
* Its control block runs after the one above, on the last plot.
.include "$ROOT/bench/edge_settling.inc"
.end
