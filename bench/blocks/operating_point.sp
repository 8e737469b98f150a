Invarail pass gate operating points over load

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator with its output capacitor, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k

* Load staircase, as in the accuracy bench
* A transient replaces one operating point a load, because a DC point that
* fails to converge falls back to a short transient and can land on a state
* where M14 no longer mirrors M12. Each level is held 8 ms and read at its end.
.param hold=8m edge=100u
.csparam hold={hold}
Iload vout 0 pwl(0 0 {1*hold} 0 {1*hold+edge} 1u {2*hold} 1u {2*hold+edge} 30u
+ {3*hold} 30u {3*hold+edge} 1m {4*hold} 1m {4*hold+edge} 20m {5*hold} 20m)
.save v(vout) v(xdut.g) v(xdut.e)
.save @m.xdut.xbuffer.xm12.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xbuffer.xm14.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xbuffer.xml9.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xdut.xbuffer.xm15.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xbuffer.xmup.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
let stop = 5 * hold
tran 20u $&stop 0 20u

* Name the device currents in nA
let m12_na = @m.xdut.xbuffer.xm12.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
let m14_na = @m.xdut.xbuffer.xm14.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let ml9_na = @m.xdut.xbuffer.xml9.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let m15_na = @m.xdut.xbuffer.xm15.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9
let mup_na = @m.xdut.xbuffer.xmup.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e9

* Print G, E and every current that pulls on G at the end of each hold
* The follower's share is the part of the pull-down on G that M12 and its
* shunt M14 carry, against the low-side path ML9.
echo "load, G V, E V, M12 nA, M14 nA, ML9 nA, M15 nA, MUP nA, follower share %"
set loads = ( 0 1u 30u 1m 20m )
let index = 1
foreach current $loads
  let at = index * hold - 1u
  let g_v = 0
  let e_v = 0
  let m12 = 0
  let m14 = 0
  let ml9 = 0
  let m15 = 0
  let mup = 0
  meas tran g_v find v(xdut.g) at=$&at
  meas tran e_v find v(xdut.e) at=$&at
  meas tran m12 find m12_na at=$&at
  meas tran m14 find m14_na at=$&at
  meas tran ml9 find ml9_na at=$&at
  meas tran m15 find m15_na at=$&at
  meas tran mup find mup_na at=$&at
  let share = 100 * (m12 + m14) / (m12 + m14 + ml9)
  echo "$current, $&g_v, $&e_v, $&m12, $&m14, $&ml9, $&m15, $&mup, $&share"
  echo "follower_share_pct = $&share"
  let index = index + 1
end
.endc
.end
