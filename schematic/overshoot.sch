v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Overshoot reduction} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} 20 -560 0 0 {name=p1 lab=GND}
C {iopin.sym} 20 -530 0 0 {name=p2 lab=G}
C {iopin.sym} 20 -500 0 0 {name=p3 lab=VOUT}
C {iopin.sym} 20 -470 0 0 {name=p4 lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 -370 0 1 {name=l2 sig_type=std_logic lab=SENSE_GATE}
T {about 2 pF couples the rise of G} 240 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 620 -400 0 0 {name=RB W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -430 0 1 {name=l3 sig_type=std_logic lab=SENSE_GATE}
C {lab_pin.sym} 620 -370 0 1 {name=l4 sig_type=std_logic lab=FILTER}
C {lab_pin.sym} 600 -400 0 0 {name=l5 sig_type=std_logic lab=GND}
T {about 2 MOhm, 4 us recovery} 560 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -400 0 0 {name=CF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l6 sig_type=std_logic lab=FILTER}
C {lab_pin.sym} 940 -370 0 1 {name=l7 sig_type=std_logic lab=GND}
T {about 1 pF takes most of the kick} 880 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -400 0 0 {name=M17 W=3 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l8 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1240 -400 0 0 {name=l9 sig_type=std_logic lab=SENSE_GATE}
C {lab_pin.sym} 1280 -370 0 1 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1280 -400 0 1 {name=l11 sig_type=std_logic lab=GND}
T {150 nA standing, the internal minimum load} 1200 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -400 0 0 {name=M18 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=l12 sig_type=std_logic lab=LOCAL_MIRROR}
C {lab_pin.sym} 1560 -400 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 -370 0 1 {name=l14 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1600 -400 0 1 {name=l15 sig_type=std_logic lab=GND}
T {25 nA, only a gate on NB} 1520 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -400 0 0 {name=MP18 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l16 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1880 -400 0 0 {name=l17 sig_type=std_logic lab=LOCAL_MIRROR}
C {lab_pin.sym} 1920 -370 0 1 {name=l18 sig_type=std_logic lab=LOCAL_MIRROR}
C {lab_pin.sym} 1920 -400 0 1 {name=l19 sig_type=std_logic lab=VOUT}
T {mirror diode on VOUT} 1840 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -140 0 0 {name=MP19 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l20 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 280 -140 0 0 {name=l21 sig_type=std_logic lab=LOCAL_MIRROR}
C {lab_pin.sym} 320 -110 0 1 {name=l22 sig_type=std_logic lab=FILTER}
C {lab_pin.sym} 320 -140 0 1 {name=l23 sig_type=std_logic lab=VOUT}
T {25 nA into M20} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -140 0 0 {name=M20 W=0.5 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l24 sig_type=std_logic lab=FILTER}
C {lab_pin.sym} 600 -140 0 0 {name=l25 sig_type=std_logic lab=FILTER}
C {lab_pin.sym} 640 -110 0 1 {name=l26 sig_type=std_logic lab=GND}
C {lab_pin.sym} 640 -140 0 1 {name=l27 sig_type=std_logic lab=GND}
T {diode, M17 is six times wider} 560 -90 0 0 0.15 0.15 {}
