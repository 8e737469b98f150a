v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} 20 -560 0 0 {name=p1 lab=VIN}
C {iopin.sym} 20 -530 0 0 {name=p2 lab=GND}
C {iopin.sym} 20 -500 0 0 {name=p3 lab=VREF}
C {iopin.sym} 20 -470 0 0 {name=p4 lab=FB}
C {iopin.sym} 20 -440 0 0 {name=p5 lab=E}
C {iopin.sym} 20 -410 0 0 {name=p6 lab=VOUT}
C {iopin.sym} 20 -380 0 0 {name=p7 lab=PB}
C {iopin.sym} 20 -350 0 0 {name=p8 lab=NB}
C {iopin.sym} 20 -320 0 0 {name=p9 lab=BOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MT W=2 L=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -370 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {two PB fingers at L 5, about 75 nA idle tail, which cuts the offset of the fold sinks and mirror at the input} 240 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -400 0 0 {name=M1 W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 -400 0 0 {name=l6 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 -370 0 1 {name=l7 sig_type=std_logic lab=FOLD_E}
C {lab_pin.sym} 640 -400 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {wide for weak inversion, keeps TAIL low at 2.1 V, four fingers in common centroid with M2} 560 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -400 0 0 {name=M2 W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -430 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 -400 0 0 {name=l10 sig_type=std_logic lab=FB}
C {lab_pin.sym} 960 -370 0 1 {name=l11 sig_type=std_logic lab=FOLD_D}
C {lab_pin.sym} 960 -400 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {matched to M1} 880 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -400 0 0 {name=M3 W=12 L=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l13 sig_type=std_logic lab=FOLD_E}
C {lab_pin.sym} 1240 -400 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 -370 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -400 0 1 {name=l16 sig_type=std_logic lab=GND}
T {long and wide for matching, 180 nA, two fingers between M4 and dummies} 1200 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -400 0 0 {name=M4 W=12 L=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=l17 sig_type=std_logic lab=FOLD_D}
C {lab_pin.sym} 1560 -400 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 -370 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1600 -400 0 1 {name=l20 sig_type=std_logic lab=GND}
T {matched to M3} 1520 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -400 0 0 {name=MB1 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1880 -400 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1920 -370 0 1 {name=l23 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 1920 -400 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {50 nA into the cascode diode} 1840 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -140 0 0 {name=MB2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l25 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 280 -140 0 0 {name=l26 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 320 -110 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 -140 0 1 {name=l28 sig_type=std_logic lab=GND}
T {one weak diode keeps M5 saturated at 2.1 V} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -140 0 0 {name=M5 W=6 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l29 sig_type=std_logic lab=E}
C {lab_pin.sym} 600 -140 0 0 {name=l30 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 640 -110 0 1 {name=l31 sig_type=std_logic lab=FOLD_E}
C {lab_pin.sym} 640 -140 0 1 {name=l32 sig_type=std_logic lab=GND}
T {Cc enters at its source, 6 wide lowers the floor of E under boost, two fingers interdigitated with M6} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -140 0 0 {name=M6 W=6 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l33 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 920 -140 0 0 {name=l34 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 960 -110 0 1 {name=l35 sig_type=std_logic lab=FOLD_D}
C {lab_pin.sym} 960 -140 0 1 {name=l36 sig_type=std_logic lab=GND}
T {matched to M5} 880 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -140 0 0 {name=M7 W=24 L=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 1 {name=l37 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1240 -140 0 0 {name=l38 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1280 -110 0 1 {name=l39 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1280 -140 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {L=8 halves the Vds error of the mirror under boost, two fingers interdigitated with M8} 1200 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -140 0 0 {name=M8 W=24 L=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 -170 0 1 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1560 -140 0 0 {name=l42 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1600 -110 0 1 {name=l43 sig_type=std_logic lab=E}
C {lab_pin.sym} 1600 -140 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {matched to M7} 1520 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 120 0 0 {name=CE model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 90 0 1 {name=l47 sig_type=std_logic lab=E}
C {lab_pin.sym} 300 150 0 1 {name=l48 sig_type=std_logic lab=GND}
T {about 0.3 pF, with Cc sets how far E moves with VOUT on a load edge} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 120 0 0 {name=MD W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l49 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 600 120 0 0 {name=l50 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 640 150 0 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 120 0 1 {name=l52 sig_type=std_logic lab=GND}
T {takes the buffer sense current} 560 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 120 0 0 {name=MS1 W=48 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 90 0 1 {name=l53 sig_type=std_logic lab=FOLD_E}
C {lab_pin.sym} 920 120 0 0 {name=l54 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 960 150 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 960 120 0 1 {name=l56 sig_type=std_logic lab=GND}
T {24x boost, raises the cascode's gm for the inner loop at 20 mA, four fingers interdigitated with MS2} 880 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 120 0 0 {name=MS2 W=48 L=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l57 sig_type=std_logic lab=FOLD_D}
C {lab_pin.sym} 1240 120 0 0 {name=l58 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1280 150 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 120 0 1 {name=l60 sig_type=std_logic lab=GND}
T {matched to MS1} 1200 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 120 0 0 {name=MS3 W=24 L=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 90 0 1 {name=l61 sig_type=std_logic lab=BOOST_TAIL}
C {lab_pin.sym} 1560 120 0 0 {name=l62 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1600 150 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1600 120 0 1 {name=l64 sig_type=std_logic lab=GND}
T {12x tail boost keeps the fold-to-tail ratio and the offset flat, two fingers at the ends of the MS1 and MS2 row} 1520 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 120 0 0 {name=MS4 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l65 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1880 120 0 0 {name=l66 sig_type=std_logic lab=BOOST_TAIL}
C {lab_pin.sym} 1920 150 0 1 {name=l67 sig_type=std_logic lab=BOOST_TAIL}
C {lab_pin.sym} 1920 120 0 1 {name=l68 sig_type=std_logic lab=VIN}
T {tail mirror diode} 1840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 380 0 0 {name=MS5 W=8 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l69 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 380 0 0 {name=l70 sig_type=std_logic lab=BOOST_TAIL}
C {lab_pin.sym} 320 410 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 380 0 1 {name=l72 sig_type=std_logic lab=VIN}
T {tail boost} 240 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 380 0 0 {name=MK1 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 350 0 1 {name=l77 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 380 0 0 {name=l78 sig_type=std_logic lab=CLAMP_HIGH}
C {lab_pin.sym} 960 410 0 1 {name=l79 sig_type=std_logic lab=CLAMP_HIGH}
C {lab_pin.sym} 960 380 0 1 {name=l80 sig_type=std_logic lab=VIN}
T {first Vsg below VIN, wide so the clamp clears the no-load E at ff, 70 C} 880 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 380 0 0 {name=MK2 W=16 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l81 sig_type=std_logic lab=CLAMP_HIGH}
C {lab_pin.sym} 1240 380 0 0 {name=l82 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1280 410 0 1 {name=l83 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1280 380 0 1 {name=l84 sig_type=std_logic lab=CLAMP_HIGH}
T {second Vsg} 1200 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 380 0 0 {name=MK3 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 350 0 1 {name=l85 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1560 380 0 0 {name=l86 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 410 0 1 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1600 380 0 1 {name=l88 sig_type=std_logic lab=GND}
T {25 nA through the stack, low so the clamp sits above the no-load E} 1520 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 380 0 0 {name=MK4 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 350 0 1 {name=l89 sig_type=std_logic lab=E}
C {lab_pin.sym} 1880 380 0 0 {name=l90 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1920 410 0 1 {name=l91 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1920 380 0 1 {name=l92 sig_type=std_logic lab=E}
T {sinks E once it passes the clamp} 1840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 640 0 0 {name=CC1 model=cap_mim_m3_1 W=29.89 L=29.89 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 610 0 1 {name=l302 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 300 670 0 1 {name=l303 sig_type=std_logic lab=FOLD_E}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 640 0 0 {name=CC2 model=cap_mim_m3_1 W=29.89 L=29.89 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 610 0 1 {name=l304 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 460 670 0 1 {name=l305 sig_type=std_logic lab=FOLD_E}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 640 0 0 {name=CC3 model=cap_mim_m3_1 W=29.89 L=29.89 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 610 0 1 {name=l306 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 670 0 1 {name=l307 sig_type=std_logic lab=FOLD_E}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 640 0 0 {name=CC4 model=cap_mim_m3_1 W=29.89 L=29.89 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 610 0 1 {name=l308 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 780 670 0 1 {name=l309 sig_type=std_logic lab=FOLD_E}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 640 0 0 {name=CC5 model=cap_mim_m3_1 W=29.89 L=29.89 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 610 0 1 {name=l310 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 940 670 0 1 {name=l311 sig_type=std_logic lab=FOLD_E}
T {CC1 to CC5, units of 29.89 um, about 8.3 pF, half of the earlier Cc, which doubles the corner gm(M5)/Cc of the inner loop} 240 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CB1 model=cap_mim_m3_1 W=28.48 L=28.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l332 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 300 930 0 1 {name=l333 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 900 0 0 {name=CB2 model=cap_mim_m3_1 W=28.48 L=28.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=l334 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 460 930 0 1 {name=l335 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 900 0 0 {name=CB3 model=cap_mim_m3_1 W=28.48 L=28.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l336 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 620 930 0 1 {name=l337 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 900 0 0 {name=CB4 model=cap_mim_m3_1 W=28.48 L=28.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 870 0 1 {name=l338 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 780 930 0 1 {name=l339 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 900 0 0 {name=CB5 model=cap_mim_m3_1 W=28.48 L=28.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 870 0 1 {name=l340 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 940 930 0 1 {name=l341 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=CB6 model=cap_mim_m3_1 W=28.48 L=28.48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l342 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1100 930 0 1 {name=l343 sig_type=std_logic lab=GND}
T {CB1 to CB6, units of 28.48 um with the area and edge of one 70 um plate, about 10 pF, filter the boost, whose path through Cc cost 30 deg near 100 uA} 240 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 120 0 0 {name=CD model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l344 sig_type=std_logic lab=CASCODE}
C {lab_pin.sym} 2220 150 0 1 {name=l345 sig_type=std_logic lab=GND}
T {about 0.3 pF, holds CASCODE against what E and MIRROR couple into it, since MB2 leaves it at high impedance} 2160 170 0 0 0.15 0.15 {}
