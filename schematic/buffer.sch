v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Adaptive buffer} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} 20 -560 0 0 {name=p1 lab=VIN}
C {iopin.sym} 20 -530 0 0 {name=p2 lab=GND}
C {iopin.sym} 20 -500 0 0 {name=p3 lab=E}
C {iopin.sym} 20 -470 0 0 {name=p4 lab=G}
C {iopin.sym} 20 -440 0 0 {name=p5 lab=PB}
C {iopin.sym} 20 -410 0 0 {name=p6 lab=NB}
C {iopin.sym} 20 -380 0 0 {name=p7 lab=BOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MUP W=2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -370 0 1 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {100 nA idle pull-up} 240 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -400 0 0 {name=M15 W=3 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 600 -400 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 640 -370 0 1 {name=l7 sig_type=std_logic lab=M15_DRAIN}
C {lab_pin.sym} 640 -400 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {1/1000 copy of the pass device, drain through MX, two fingers around M16} 560 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -400 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -430 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 920 -400 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 960 -370 0 1 {name=l11 sig_type=std_logic lab=BOOST_LIMIT}
C {lab_pin.sym} 960 -400 0 1 {name=l12 sig_type=std_logic lab=VIN}
T {about 1/28000 of the load into the amplifier} 880 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -400 0 0 {name=MLIMIT W=10 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l13 sig_type=std_logic lab=BOOST_LIMIT}
C {lab_pin.sym} 1240 -400 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 -370 0 1 {name=l15 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1280 -400 0 1 {name=l16 sig_type=std_logic lab=VIN}
T {caps the boost near 2 uA, short to keep PB quiet} 1200 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1580 -400 0 0 {name=M12 W=20 L=0.7 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} 1560 -400 0 0 {name=l18 sig_type=std_logic lab=E}
C {lab_pin.sym} 1600 -370 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 1600 -400 0 1 {name=l20 sig_type=std_logic lab=G}
T {own n-well tied to G, wide so E sits 0.6 V above ground at ss, 0 C, no load, L 0.7 limits DIBL at 5 V} 1520 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -400 0 0 {name=M13 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1920 -370 0 1 {name=l23 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1920 -400 0 1 {name=l24 sig_type=std_logic lab=GND}
T {diode for M14} 1840 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -140 0 0 {name=M14 W=8 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 280 -140 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 -110 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 -140 0 1 {name=l28 sig_type=std_logic lab=GND}
T {8x shunt pull-down on G, eight fingers around M13} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -140 0 0 {name=ML1 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 600 -140 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 640 -110 0 1 {name=l31 sig_type=std_logic lab=LOW_BIAS}
C {lab_pin.sym} 640 -140 0 1 {name=l32 sig_type=std_logic lab=VIN}
T {50 nA into the reference stack} 560 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -140 0 0 {name=ML2 W=1.5 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l33 sig_type=std_logic lab=LOW_BIAS}
C {lab_pin.sym} 920 -140 0 0 {name=l34 sig_type=std_logic lab=LOW_BIAS}
C {lab_pin.sym} 960 -110 0 1 {name=l35 sig_type=std_logic lab=LOW_STACK}
C {lab_pin.sym} 960 -140 0 1 {name=l36 sig_type=std_logic lab=GND}
T {upper diode of the ground reference, 1.5 wide to lower the stack, which still sags below 2.1 V at ss, 0 C} 880 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -140 0 0 {name=ML3 W=1.5 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 1 {name=l37 sig_type=std_logic lab=LOW_STACK}
C {lab_pin.sym} 1240 -140 0 0 {name=l38 sig_type=std_logic lab=LOW_STACK}
C {lab_pin.sym} 1280 -110 0 1 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -140 0 1 {name=l40 sig_type=std_logic lab=GND}
T {lower diode of the ground reference} 1200 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -140 0 0 {name=ML4 W=200 L=0.5 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 -170 0 1 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1560 -140 0 0 {name=l42 sig_type=std_logic lab=LOW_BIAS}
C {lab_pin.sym} 1600 -110 0 1 {name=l43 sig_type=std_logic lab=LOW_SOURCE}
C {lab_pin.sym} 1600 -140 0 1 {name=l44 sig_type=std_logic lab=GND}
T {wide follower, holds LOW_SOURCE under load, two units of ten fingers} 1520 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -140 0 0 {name=ML5 W=30 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l45 sig_type=std_logic lab=LOW_SOURCE}
C {lab_pin.sym} 1880 -140 0 0 {name=l46 sig_type=std_logic lab=E}
C {lab_pin.sym} 1920 -110 0 1 {name=l47 sig_type=std_logic lab=LOW_GATE}
C {lab_pin.sym} 1920 -140 0 1 {name=l48 sig_type=std_logic lab=LOW_SOURCE}
T {turns on as E nears its floor, three fingers, small gate on E} 1840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 120 0 0 {name=ML8 W=0.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l49 sig_type=std_logic lab=LOW_GATE}
C {lab_pin.sym} 280 120 0 0 {name=l50 sig_type=std_logic lab=LOW_GATE}
C {lab_pin.sym} 320 150 0 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 320 120 0 1 {name=l52 sig_type=std_logic lab=GND}
T {diode for ML9, 1:120} 240 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 120 0 0 {name=ML9 W=30 L=0.5 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l53 sig_type=std_logic lab=G}
C {lab_pin.sym} 600 120 0 0 {name=l54 sig_type=std_logic lab=LOW_GATE}
C {lab_pin.sym} 640 150 0 1 {name=l55 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 120 0 1 {name=l56 sig_type=std_logic lab=GND}
T {beside M14, pulls G to 0.3 V against M15, short for a fast LOW_GATE} 560 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 120 0 0 {name=MX W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 90 0 1 {name=l57 sig_type=std_logic lab=M15_DRAIN}
C {lab_pin.sym} 920 120 0 0 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 960 150 0 1 {name=l59 sig_type=std_logic lab=G}
C {lab_pin.sym} 960 120 0 1 {name=l60 sig_type=std_logic lab=M15_DRAIN}
T {holds M15 near the pass device drain at low G, so M15 stops overcopying at dropout} 880 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 120 0 0 {name=MLS W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l61 sig_type=std_logic lab=LOW_SOURCE}
C {lab_pin.sym} 1240 120 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 150 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 120 0 1 {name=l64 sig_type=std_logic lab=GND}
T {25 nA keeps ML4 on, so LOW_SOURCE cannot float up to G} 1200 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 120 0 0 {name=MCX W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 90 0 1 {name=l164 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1560 120 0 0 {name=l165 sig_type=std_logic lab=X}
C {lab_pin.sym} 1600 150 0 1 {name=l166 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1600 120 0 1 {name=l167 sig_type=std_logic lab=GND}
T {gate capacitor on X, holds down the coupling from G through M12's own wiring, which the 8x mirror would return to G} 1520 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 120 0 0 {name=CLS model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 90 0 1 {name=l168 sig_type=std_logic lab=LOW_SOURCE}
C {lab_pin.sym} 1900 150 0 1 {name=l169 sig_type=std_logic lab=GND}
T {about 0.6 pF, bypasses ML4's degeneration of ML5 near the loop's crossover, a lead that offsets the pole on G where the low-side path holds it} 1840 170 0 0 0.15 0.15 {}
