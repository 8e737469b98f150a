Window comparator half-width

* Hold and ramp timing
* A ramp of 100 mV in 2 ms keeps the comparators' delay under 0.3 mV at every corner.
.param ramp=2m
.param depth=0.1
.param hold_at=200u
.param down_at=300u
.param up_at={down_at+ramp+500u}
.param stop={up_at+ramp+50u}
.param settled=1.801
.csparam hold_at={hold_at}
.csparam down_at={down_at}
.csparam up_at={up_at}
.csparam stop={stop}

* Output rail and its capacitor
Vrail rail 0 PWL(0 {settled} {down_at} {settled} {down_at+ramp} {settled-depth}
+ {down_at+ramp+50u} {settled-depth} {down_at+ramp+250u} {settled} {up_at} {settled}
+ {up_at+ramp} {settled+depth})
Rrail rail vout 1
Cout vout esr 1u
Resr esr 0 20m

* Bias gate, a unit device fed from the supply
* The 50 MOhm strip gives about 50 nA at tt, and 20 to 100 nA over the corners,
* which brackets the bias cell's own spread.
Xstrip vdd_node nb 0 sky130_fd_pr__res_high_po W=0.35 L=50000
Vdd vdd_node 0 {vdd}
Xdiode nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Enables from logic on VOUT, through its output resistance
Vtest test_drive 0 PWL(0 0 10u 0 10.02u 1.8)
Rtest test_drive test_en 3k
Vload load_drive 0 PWL(0 0 {hold_at} 0 {hold_at+20n} 1.8)
Rload load_drive load_en 3k

Xwindow vout 0 test_en load_en win_ok nb window_comparator
Xload vout 0 test_en load_en test_load

* Synchroniser input of the sequencer
Xsync_p sync win_ok vout vout sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45
Xsync_n sync win_ok 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.save v(vout) v(win_ok) v(xwindow.hold) i(Vrail)

.control
set noaskquit
tran 1u $&stop 0 2u

* Check both test circuits off before TEST_EN
meas tran rail_off avg i(Vrail) from=2u to=9u
meas tran win_ok_off max v(win_ok) from=2u to=9u

* Take the rail and the held tap around the hold edge
* The later sample also catches the rail's drop under the test load, which reaches
* the held tap through the comparator inputs.
let before = hold_at - 1u
let after = hold_at + 80u
meas tran vout_before find v(vout) at=$&before
meas tran hold_before find v(xwindow.hold) at=$&before
meas tran hold_after find v(xwindow.hold) at=$&after

* Find the trip points on the two ramps
meas tran vout_lower find v(vout) when v(win_ok)=0.9 fall=1 td=$&down_at
meas tran vout_upper find v(vout) when v(win_ok)=0.9 fall=1 td=$&up_at

let off_na = -rail_off*1e9
let win_ok_off_mv = win_ok_off*1e3
let hold_error_mv = 2000*abs(hold_after - hold_before)
let lower_mv = 1000*(vout_before - vout_lower)
let upper_mv = 1000*(vout_upper - vout_before)
echo "off_na = $&off_na"
echo "win_ok_off_mv = $&win_ok_off_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "halfwidth_mv = $&lower_mv"
echo "halfwidth_mv = $&upper_mv"
.endc
.end
