v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias current reference} 0 -1160 0 0 0.5 0.5 {}
T {Beta multiplier with a cascoded PMOS mirror. PB and NB gate W=1 L=4 unit devices at 50 nA} 0 -1120 0 0 0.25 0.25 {}
C {iopin.sym} 20 -1060 0 0 {name=p1 lab=VIN}
C {iopin.sym} 20 -1030 0 0 {name=p2 lab=GND}
C {iopin.sym} 20 -1000 0 0 {name=p3 lab=PB}
C {iopin.sym} 20 -970 0 0 {name=p4 lab=NB}
T {Each mirror half is two by two unit devices, so PB gates a W=1 L=4 copy at the branch current with a quarter of the unit's mismatch variance} 300 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -920 0 0 {name=MP1 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -950 0 1 {name=l1 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 320 -920 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 -890 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 360 -920 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -920 0 0 {name=MP2 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -950 0 1 {name=l5 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 460 -920 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -890 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 -920 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -820 0 0 {name=MP3 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -850 0 1 {name=l9 sig_type=std_logic lab=MIRROR_A}
C {lab_pin.sym} 320 -820 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 -790 0 1 {name=l11 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 360 -820 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -820 0 0 {name=MP4 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -850 0 1 {name=l13 sig_type=std_logic lab=MIRROR_A}
C {lab_pin.sym} 460 -820 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -790 0 1 {name=l15 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 500 -820 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -920 0 0 {name=MP5 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -950 0 1 {name=l17 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 640 -920 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 -890 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 680 -920 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -920 0 0 {name=MP6 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -950 0 1 {name=l21 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 780 -920 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 -890 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 -920 0 1 {name=l24 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -820 0 0 {name=MP7 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -850 0 1 {name=l25 sig_type=std_logic lab=MIRROR_B}
C {lab_pin.sym} 640 -820 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 -790 0 1 {name=l27 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 680 -820 0 1 {name=l28 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -820 0 0 {name=MP8 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -850 0 1 {name=l29 sig_type=std_logic lab=MIRROR_B}
C {lab_pin.sym} 780 -820 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 -790 0 1 {name=l31 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 820 -820 0 1 {name=l32 sig_type=std_logic lab=VIN}
T {W=2 L=1 cascodes keep the mirror drains near 0.25 V from VIN, so the current is flat from 2.1 to 5 V} 300 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -600 0 0 {name=MP9 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -630 0 1 {name=l33 sig_type=std_logic lab=MIRROR_A}
C {lab_pin.sym} 320 -600 0 0 {name=l34 sig_type=std_logic lab=PC}
C {lab_pin.sym} 360 -570 0 1 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 -600 0 1 {name=l36 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -600 0 0 {name=MP10 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -630 0 1 {name=l37 sig_type=std_logic lab=MIRROR_B}
C {lab_pin.sym} 640 -600 0 0 {name=l38 sig_type=std_logic lab=PC}
C {lab_pin.sym} 680 -570 0 1 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 -600 0 1 {name=l40 sig_type=std_logic lab=VIN}
T {Weak W=0.5 L=20 diode puts PC far enough below VIN to leave the mirror about 0.25 V} 1000 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -920 0 0 {name=MP11 W=0.5 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -950 0 1 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 -920 0 0 {name=l42 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1060 -890 0 1 {name=l43 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1060 -920 0 1 {name=l44 sig_type=std_logic lab=VIN}
T {Unit sink feeds PC with the branch current} 1000 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -720 0 0 {name=MN1 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -750 0 1 {name=l45 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1020 -720 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 -690 0 1 {name=l47 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1060 -720 0 1 {name=l48 sig_type=std_logic lab=GND}
T {Two by two unit devices against two by eight give the ratio of 4 and set NB for a W=1 L=4 copy} 300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -440 0 0 {name=MN2 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -470 0 1 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 -440 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 360 -410 0 1 {name=l51 sig_type=std_logic lab=STACK_C}
C {lab_pin.sym} 360 -440 0 1 {name=l52 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -440 0 0 {name=MN3 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -470 0 1 {name=l53 sig_type=std_logic lab=NB}
C {lab_pin.sym} 460 -440 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 -410 0 1 {name=l55 sig_type=std_logic lab=STACK_C}
C {lab_pin.sym} 500 -440 0 1 {name=l56 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -340 0 0 {name=MN4 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -370 0 1 {name=l57 sig_type=std_logic lab=STACK_C}
C {lab_pin.sym} 320 -340 0 0 {name=l58 sig_type=std_logic lab=NB}
C {lab_pin.sym} 360 -310 0 1 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 360 -340 0 1 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -340 0 0 {name=MN5 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -370 0 1 {name=l61 sig_type=std_logic lab=STACK_C}
C {lab_pin.sym} 460 -340 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 -310 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 -340 0 1 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -440 0 0 {name=MN6 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -470 0 1 {name=l65 sig_type=std_logic lab=PB}
C {lab_pin.sym} 640 -440 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 -410 0 1 {name=l67 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 680 -440 0 1 {name=l68 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -440 0 0 {name=MN7 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l69 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 -440 0 0 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 -410 0 1 {name=l71 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 820 -440 0 1 {name=l72 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -440 0 0 {name=MN8 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -470 0 1 {name=l73 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 -440 0 0 {name=l74 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 -410 0 1 {name=l75 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 960 -440 0 1 {name=l76 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -440 0 0 {name=MN9 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 -470 0 1 {name=l77 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 -440 0 0 {name=l78 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 -410 0 1 {name=l79 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1100 -440 0 1 {name=l80 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -440 0 0 {name=MN10 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 -470 0 1 {name=l81 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1200 -440 0 0 {name=l82 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1240 -410 0 1 {name=l83 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1240 -440 0 1 {name=l84 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -440 0 0 {name=MN11 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -470 0 1 {name=l85 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1340 -440 0 0 {name=l86 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 -410 0 1 {name=l87 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1380 -440 0 1 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -440 0 0 {name=MN12 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l89 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1480 -440 0 0 {name=l90 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1520 -410 0 1 {name=l91 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1520 -440 0 1 {name=l92 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -440 0 0 {name=MN13 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 -470 0 1 {name=l93 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 -440 0 0 {name=l94 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1660 -410 0 1 {name=l95 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1660 -440 0 1 {name=l96 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -340 0 0 {name=MN14 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -370 0 1 {name=l97 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 640 -340 0 0 {name=l98 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 -310 0 1 {name=l99 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 680 -340 0 1 {name=l100 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -340 0 0 {name=MN15 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l101 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 780 -340 0 0 {name=l102 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 -310 0 1 {name=l103 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 820 -340 0 1 {name=l104 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -340 0 0 {name=MN16 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -370 0 1 {name=l105 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 920 -340 0 0 {name=l106 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 -310 0 1 {name=l107 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 960 -340 0 1 {name=l108 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -340 0 0 {name=MN17 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 1 {name=l109 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1060 -340 0 0 {name=l110 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 -310 0 1 {name=l111 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1100 -340 0 1 {name=l112 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -340 0 0 {name=MN18 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 -370 0 1 {name=l113 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1200 -340 0 0 {name=l114 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1240 -310 0 1 {name=l115 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1240 -340 0 1 {name=l116 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -340 0 0 {name=MN19 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -370 0 1 {name=l117 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1340 -340 0 0 {name=l118 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 -310 0 1 {name=l119 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1380 -340 0 1 {name=l120 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -340 0 0 {name=MN20 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 1 {name=l121 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1480 -340 0 0 {name=l122 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1520 -310 0 1 {name=l123 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1520 -340 0 1 {name=l124 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -340 0 0 {name=MN21 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 -370 0 1 {name=l125 sig_type=std_logic lab=STACK_D}
C {lab_pin.sym} 1620 -340 0 0 {name=l126 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1660 -310 0 1 {name=l127 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 1660 -340 0 1 {name=l128 sig_type=std_logic lab=GND}
T {Series res_high_po string of 12 x 104 um sets 50 nA at typical from the gate-voltage difference of the pair} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -190 0 0 {name=R1 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -220 0 1 {name=l129 sig_type=std_logic lab=DEGEN}
C {lab_pin.sym} 340 -160 0 1 {name=l130 sig_type=std_logic lab=R1}
C {lab_pin.sym} 320 -190 0 0 {name=l131 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 420 -190 0 0 {name=R2 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -220 0 1 {name=l132 sig_type=std_logic lab=R1}
C {lab_pin.sym} 420 -160 0 1 {name=l133 sig_type=std_logic lab=R2}
C {lab_pin.sym} 400 -190 0 0 {name=l134 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 500 -190 0 0 {name=R3 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -220 0 1 {name=l135 sig_type=std_logic lab=R2}
C {lab_pin.sym} 500 -160 0 1 {name=l136 sig_type=std_logic lab=R3}
C {lab_pin.sym} 480 -190 0 0 {name=l137 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 580 -190 0 0 {name=R4 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -220 0 1 {name=l138 sig_type=std_logic lab=R3}
C {lab_pin.sym} 580 -160 0 1 {name=l139 sig_type=std_logic lab=R4}
C {lab_pin.sym} 560 -190 0 0 {name=l140 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 660 -190 0 0 {name=R5 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -220 0 1 {name=l141 sig_type=std_logic lab=R4}
C {lab_pin.sym} 660 -160 0 1 {name=l142 sig_type=std_logic lab=R5}
C {lab_pin.sym} 640 -190 0 0 {name=l143 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 740 -190 0 0 {name=R6 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 -220 0 1 {name=l144 sig_type=std_logic lab=R5}
C {lab_pin.sym} 740 -160 0 1 {name=l145 sig_type=std_logic lab=R6}
C {lab_pin.sym} 720 -190 0 0 {name=l146 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 820 -190 0 0 {name=R7 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 -220 0 1 {name=l147 sig_type=std_logic lab=R6}
C {lab_pin.sym} 820 -160 0 1 {name=l148 sig_type=std_logic lab=R7}
C {lab_pin.sym} 800 -190 0 0 {name=l149 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 900 -190 0 0 {name=R8 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -220 0 1 {name=l150 sig_type=std_logic lab=R7}
C {lab_pin.sym} 900 -160 0 1 {name=l151 sig_type=std_logic lab=R8}
C {lab_pin.sym} 880 -190 0 0 {name=l152 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 980 -190 0 0 {name=R9 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -220 0 1 {name=l153 sig_type=std_logic lab=R8}
C {lab_pin.sym} 980 -160 0 1 {name=l154 sig_type=std_logic lab=R9}
C {lab_pin.sym} 960 -190 0 0 {name=l155 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1060 -190 0 0 {name=R10 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -220 0 1 {name=l156 sig_type=std_logic lab=R9}
C {lab_pin.sym} 1060 -160 0 1 {name=l157 sig_type=std_logic lab=R10}
C {lab_pin.sym} 1040 -190 0 0 {name=l158 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1140 -190 0 0 {name=R11 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -220 0 1 {name=l159 sig_type=std_logic lab=R10}
C {lab_pin.sym} 1140 -160 0 1 {name=l160 sig_type=std_logic lab=R11}
C {lab_pin.sym} 1120 -190 0 0 {name=l161 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1220 -190 0 0 {name=R12 W=0.35 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -220 0 1 {name=l162 sig_type=std_logic lab=R11}
C {lab_pin.sym} 1220 -160 0 1 {name=l163 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1200 -190 0 0 {name=l164 sig_type=std_logic lab=GND}
T {Start-up. C1 holds START low while VIN ramps, so MP13 drives NB up. Once the loop runs, unit MP12 charges START to VIN and neither carries current} 300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -20 0 0 {name=MP12 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -50 0 1 {name=l165 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 -20 0 0 {name=l166 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 10 0 1 {name=l167 sig_type=std_logic lab=START}
C {lab_pin.sym} 360 -20 0 1 {name=l168 sig_type=std_logic lab=VIN}
T {Long injector limits the start-up kick} 500 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -20 0 0 {name=MP13 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -50 0 1 {name=l169 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 520 -20 0 0 {name=l170 sig_type=std_logic lab=START}
C {lab_pin.sym} 560 10 0 1 {name=l171 sig_type=std_logic lab=NB}
C {lab_pin.sym} 560 -20 0 1 {name=l172 sig_type=std_logic lab=VIN}
T {Off device lets START leak low if the loop ever stops. The core also leaves the zero state on its own leakage, in milliseconds} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -20 0 0 {name=MN22 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -50 0 1 {name=l173 sig_type=std_logic lab=START}
C {lab_pin.sym} 720 -20 0 0 {name=l174 sig_type=std_logic lab=GND}
C {lab_pin.sym} 760 10 0 1 {name=l175 sig_type=std_logic lab=GND}
C {lab_pin.sym} 760 -20 0 1 {name=l176 sig_type=std_logic lab=GND}
T {200 fF against a few fF of coupling to VIN} 900 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -20 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -50 0 1 {name=l177 sig_type=std_logic lab=START}
C {lab_pin.sym} 940 10 0 1 {name=l178 sig_type=std_logic lab=GND}
T {estimated wire load of PB and NB, each routed across the chip to about twenty unit gates} 300 130 0 0 0.2 0.2 {}
C {capa.sym} 340 210 0 0 {name=Cw1 m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 180 0 1 {name=l179 sig_type=std_logic lab=PB}
C {lab_pin.sym} 340 240 0 1 {name=l180 sig_type=std_logic lab=GND}
C {capa.sym} 440 210 0 0 {name=Cw2 m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 180 0 1 {name=l181 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 240 0 1 {name=l182 sig_type=std_logic lab=GND}
T {Decoupling. The gates of PB and NB see kicks from the buffer's moving drains, so each gets about 2 pF to its rail} 300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 220 0 0 {name=CD1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l183 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 340 250 0 1 {name=l184 sig_type=std_logic lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 220 0 0 {name=CD2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l185 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 250 0 1 {name=l186 sig_type=std_logic lab=GND}
