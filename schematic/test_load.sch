v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test load} 0 -560 0 0 0.5 0.5 {}
T {A 1 mA bleed from VOUT while TEST_EN is high, and 10 mA more while LOAD_EN is also high} 0 -520 0 0 0.25 0.25 {}
T {Wide poly sets the current. The switches share one foot device, so the load needs both enables} 0 -490 0 0 0.25 0.25 {}
C {iopin.sym} 20 -400 0 0 {name=p1 lab=VOUT}
C {iopin.sym} 20 -370 0 0 {name=p2 lab=GND}
C {iopin.sym} 20 -340 0 0 {name=p3 lab=TEST_EN}
C {iopin.sym} 20 -310 0 0 {name=p4 lab=LOAD_EN}
T {Bleed 1.8 V / 1 mA less the foot drop. Load is 16 strips in parallel, about 170 Ohm} 300 -450 0 0 0.2 0.2 {}
T {W = 5.73 keeps each strip near 0.11 mA per um of width} 300 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -320 0 0 {name=R1 W=5.73 L=30.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -350 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 340 -290 0 1 {name=l2 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 320 -320 0 0 {name=l3 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 500 -320 0 0 {name=R2 W=5.73 L=46.8 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 500 -350 0 1 {name=l4 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 -290 0 1 {name=l5 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 480 -320 0 0 {name=l6 sig_type=std_logic lab=GND}
T {Switches sized for a gate drive of only 1.62 V at ss, 0 C. Together they drop under 6 % of VOUT} 300 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -120 0 0 {name=M1 W=1000 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 1 {name=l7 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 340 -120 0 0 {name=l8 sig_type=std_logic lab=GATE_TEST}
C {lab_pin.sym} 380 -90 0 1 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} 380 -120 0 1 {name=l10 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -120 0 0 {name=M2 W=800 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 1 {name=l11 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 540 -120 0 0 {name=l12 sig_type=std_logic lab=GATE_LOAD}
C {lab_pin.sym} 580 -90 0 1 {name=l13 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 580 -120 0 1 {name=l14 sig_type=std_logic lab=GND}
T {Gate resistors with the switch gates slow the load edge past the input edge, to about 0.1 us} 300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 100 0 0 {name=R3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 70 0 1 {name=l15 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 340 130 0 1 {name=l16 sig_type=std_logic lab=GATE_TEST}
C {lab_pin.sym} 320 100 0 0 {name=l17 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R4 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 1 {name=l18 sig_type=std_logic lab=LOAD_EN}
C {lab_pin.sym} 500 130 0 1 {name=l19 sig_type=std_logic lab=GATE_LOAD}
C {lab_pin.sym} 480 100 0 0 {name=l20 sig_type=std_logic lab=GND}
T {estimated wire load} 300 180 0 0 0.2 0.2 {}
C {capa.sym} 340 260 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 230 0 1 {name=l21 sig_type=std_logic lab=GATE_TEST}
C {lab_pin.sym} 340 290 0 1 {name=l22 sig_type=std_logic lab=GND}
C {capa.sym} 420 260 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=GATE_LOAD}
C {lab_pin.sym} 420 290 0 1 {name=l24 sig_type=std_logic lab=GND}
C {capa.sym} 500 260 0 0 {name=Cw3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 230 0 1 {name=l25 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 500 290 0 1 {name=l26 sig_type=std_logic lab=GND}
