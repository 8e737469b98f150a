Invarail pass gate operating points over load

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator with a resistive load, test circuits off
* A resistor set for each current at 1.8 V avoids the false operating point
* that an ideal sink allows with VOUT below ground.
.param load=0
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Rload vout 0 {1.8/max(load, 1n)}
Rtest_en test_en 0 10k
Rload_en load_en 0 10k

.control
* Print G, E and the current of every device that pulls on G
* Currents are in nA. The follower's share is the part of the pull-down on G
* that M12 and its shunt M14 carry, against the low-side path ML9.
echo "load, G V, E V, M12 nA, M14 nA, ML9 nA, M15 nA, MUP nA, follower share %"
foreach current 0 1u 30u 1m 20m
  alterparam load = $current
  reset
  op
  let g_v = v(xdut.g)
  let e_v = v(xdut.e)
  let m12 = @m.xdut.xbuffer.xm12.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
  let m14 = @m.xdut.xbuffer.xm14.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
  let ml9 = @m.xdut.xbuffer.xml9.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
  let m15 = @m.xdut.xbuffer.xm15.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
  let mup = @m.xdut.xbuffer.xmup.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
  let share = 100 * (m12 + m14) / (m12 + m14 + ml9)
  echo "$current, $&g_v, $&e_v, $&m12, $&m14, $&ml9, $&m15, $&mup, $&share"
  destroy all
end
.endc
.end
