Buffer pull-down of the pass gate at the dropout point

.param vin_dropout=2.032 e_rest=1.0 e_floor=0.2
.param edge_at=20u edge=1u stop=120u
.csparam edge_at={edge_at}
.csparam stop={stop}

* Supply at the dropout point, 250 mV above an output that has fallen 1 % from 1.8 V.
* It replaces the corner's supply, because dropout is judged only there.
Vsupply vin 0 {vin_dropout}

* PB and NB from unit diodes at the bias cell's 50 nA, with its 2 pF decoupling
Ipb pb 0 50n
Xpb_diode pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xpb_decouple vin pb sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
Inb vin nb 50n
Xnb_diode nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xnb_decouple nb 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* E falls from a no-load level to the amplifier's floor within the 1 us load edge,
* through the amplifier's output resistance.
* The floor is 0.2 V, not the 0.09 V of the idle amplifier, because the 20 mA
* boost raises the output cascode's Vdsat, and the whole circuit holds E there at dropout.
Vdrive drive 0 PWL(0 {e_rest} {edge_at} {e_rest} {edge_at+edge} {e_floor})
Rdrive drive e 100k

* Pass device on G, its drain held 250 mV below VIN
Xpass vout g vin vin sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=10 m=30 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
Vout vout 0 {vin_dropout-0.25}

* Amplifier's boost diode MD with CB on BOOST
Xboost boost boost 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xboost_filter boost 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

Xdut vin 0 e g pb nb boost buffer

.save v(g) v(e) i(Vout)

.control
set noaskquit
tran 0.05u $&stop 0 0.2u

* G before the edge and the lowest G after it
meas tran g_rest_v find v(g) at=$&edge_at
meas tran g_floor_v min v(g) from=$&edge_at to=$&stop

* Pass current at the end, and the time G takes to fall within 50 mV of its floor
meas tran pass_a find i(Vout) at=$&stop
let pass_ma = pass_a * 1000
echo "pass_ma = $&pass_ma"
let settled = g_floor_v + 0.05
meas tran settle_at when v(g)=$&settled fall=1
let fall_us = (settle_at - edge_at) * 1e6
echo "fall_us = $&fall_us"
.endc
.end
