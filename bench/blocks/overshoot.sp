Overshoot network discharge current

.param edge_at=200u edge=1u stop=300u
.param g_low={vdd-1.3} g_step=0.3
.csparam edge_at={edge_at}
.csparam stop={stop}

* Output held at its regulated value
Vout vout 0 1.8

* NB from a unit diode at the bias cell's 50 nA, with its 2 pF decoupling
Vsupply supply 0 {vdd}
Ireference supply nb 50n
Xreference nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xdecouple nb 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* Pass gate rising 0.3 V in 1 us, as on a 20 mA release, through the buffer's output resistance
Vgate gate_drive 0 PWL(0 {g_low} {edge_at} {g_low} {edge_at+edge} {g_low+g_step})
Rgate gate_drive g 10k

Xdut 0 g vout nb overshoot

* Replica of M17 on its gate voltage, to read its current
Egate replica_gate 0 xdut.sense_gate 0 1
Vreplica vout replica_d 0
Xreplica replica_d replica_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097

.save v(g) v(xdut.sense_gate) i(Vreplica)

.control
set noaskquit
tran 0.05u $&stop 0 0.2u

* Standing current before the edge
let settle_from = edge_at - 50u
meas tran standing_a avg i(Vreplica) from=$&settle_from to=$&edge_at
let standing_na = standing_a*1e9
echo "standing_na = $&standing_na"

* Peak current after the edge and the kick on the gate
meas tran peak_a max i(Vreplica) from=$&edge_at to=$&stop
meas tran gate_before find v(xdut.sense_gate) at=$&edge_at
meas tran gate_top max v(xdut.sense_gate) from=$&edge_at to=$&stop
let peak_ua = peak_a*1e6
let kick_mv = (gate_top - gate_before)*1000
echo "peak_ua = $&peak_ua"
echo "kick_mv = $&kick_mv"
.endc
.end
