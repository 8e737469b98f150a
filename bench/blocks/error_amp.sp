Error amplifier DC gain and input offset

.param fb_low={vref-0.1} fb_high={vref+0.1}
.csparam fb_low={fb_low}
.csparam fb_high={fb_high}
.csparam vref_value={vref}

* Supply from the corner
Vsupply vin 0 {vdd}

* PB and NB from unit diodes at the bias cell's 50 nA, with its 2 pF decoupling
Ipb pb 0 50n
Xpb_diode pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xpb_decouple vin pb sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
Inb vin nb 50n
Xnb_diode nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xnb_decouple nb 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* Reference from the bench, FB through the divider's tens of megohms
Vref vref_source 0 {vref}
Rref vref_source vref 1k
Vfb fb_source 0 {vref}
Rfb fb_source fb 20Meg

* Output held at its regulated value
Vout vout_source 0 1.8
Rout vout_source vout 1k

* Next stage, the buffer's follower M12 in its own well, fed from VIN
Xfollower 0 e follower follower sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
Rfollower vin follower 10Meg

* BOOST carries no current at no load, since the buffer's sense device is off
Xdut vin 0 vref fb e vout pb nb boost error_amp

.save v(e) v(fb)

.control
set noaskquit

* Sweep FB across VREF
dc Vfb $&fb_low $&fb_high 200u

* Find the middle of the output range
let e_low = v(e)[0]
let e_high = v(e)[length(v(e)) - 1]
let e_mid = (e_low + e_high) / 2
echo "e_low_v = $&e_low"
echo "e_high_v = $&e_high"

* Read the offset and the slope there
meas dc fb_mid when v(e)=$&e_mid
let slope = deriv(v(e))
meas dc gain_linear find slope at=$&fb_mid
let gain_db = 20 * log10(abs(gain_linear))
let offset_mv = (fb_mid - vref_value) * 1000
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
.endc
.end
