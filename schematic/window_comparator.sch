v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-test window comparator} 0 -560 0 0 0.5 0.5 {}
T {Powered from VOUT only while TEST_EN is high. The middle tap is held when LOAD_EN rises} 0 -520 0 0 0.25 0.25 {}
T {and WIN_OK is high while the outer taps straddle the held value} 0 -490 0 0 0.25 0.25 {}
C {iopin.sym} 20 -400 0 0 {name=p1 lab=VOUT}
C {iopin.sym} 20 -370 0 0 {name=p2 lab=GND}
C {iopin.sym} 20 -340 0 0 {name=p3 lab=TEST_EN}
C {iopin.sym} 20 -310 0 0 {name=p4 lab=LOAD_EN}
C {iopin.sym} 20 -280 0 0 {name=p5 lab=WIN_OK}
C {iopin.sym} 20 -250 0 0 {name=p6 lab=NB}
T {Always on from VOUT, leakage only. Long devices keep the off current in picoamps} 300 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -360 0 0 {name=M1 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l1 sig_type=std_logic lab=TEST_B}
C {lab_pin.sym} 320 -360 0 0 {name=l2 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 360 -390 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 360 -360 0 1 {name=l4 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -260 0 0 {name=M2 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -290 0 1 {name=l5 sig_type=std_logic lab=TEST_B}
C {lab_pin.sym} 320 -260 0 0 {name=l6 sig_type=std_logic lab=TEST_EN}
C {lab_pin.sym} 360 -230 0 1 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 360 -260 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Header drops a few mV at about 2.5 uA} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -360 0 0 {name=M3 W=20 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 1 {name=l9 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 520 -360 0 0 {name=l10 sig_type=std_logic lab=TEST_B}
C {lab_pin.sym} 560 -390 0 1 {name=l11 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 560 -360 0 1 {name=l12 sig_type=std_logic lab=VOUT}
T {Holds WIN_OK low while TEST_EN is low} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -260 0 0 {name=M4 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -290 0 1 {name=l13 sig_type=std_logic lab=WIN_OK}
C {lab_pin.sym} 720 -260 0 0 {name=l14 sig_type=std_logic lab=TEST_B}
C {lab_pin.sym} 760 -230 0 1 {name=l15 sig_type=std_logic lab=GND}
C {lab_pin.sym} 760 -260 0 1 {name=l16 sig_type=std_logic lab=GND}
T {Ladder of about 1.2 MOhm. The two short strips set the window at 0.0135 and 0.0143 of SUPPLY} 300 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 -60 0 0 {name=R1 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -90 0 1 {name=l17 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 340 -30 0 1 {name=l18 sig_type=std_logic lab=TOP1}
C {lab_pin.sym} 320 -60 0 0 {name=l19 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 420 -60 0 0 {name=R2 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -90 0 1 {name=l20 sig_type=std_logic lab=TOP1}
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=TOP2}
C {lab_pin.sym} 400 -60 0 0 {name=l22 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 500 -60 0 0 {name=R3 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -90 0 1 {name=l23 sig_type=std_logic lab=TOP2}
C {lab_pin.sym} 500 -30 0 1 {name=l24 sig_type=std_logic lab=TOP3}
C {lab_pin.sym} 480 -60 0 0 {name=l25 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 580 -60 0 0 {name=R4 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -90 0 1 {name=l26 sig_type=std_logic lab=TOP3}
C {lab_pin.sym} 580 -30 0 1 {name=l27 sig_type=std_logic lab=TOP4}
C {lab_pin.sym} 560 -60 0 0 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 660 -60 0 0 {name=R5 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -90 0 1 {name=l29 sig_type=std_logic lab=TOP4}
C {lab_pin.sym} 660 -30 0 1 {name=l30 sig_type=std_logic lab=TOP5}
C {lab_pin.sym} 640 -60 0 0 {name=l31 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 740 -60 0 0 {name=R6 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 -90 0 1 {name=l32 sig_type=std_logic lab=TOP5}
C {lab_pin.sym} 740 -30 0 1 {name=l33 sig_type=std_logic lab=TOP6}
C {lab_pin.sym} 720 -60 0 0 {name=l34 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 820 -60 0 0 {name=R7 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 -90 0 1 {name=l35 sig_type=std_logic lab=TOP6}
C {lab_pin.sym} 820 -30 0 1 {name=l36 sig_type=std_logic lab=TOP7}
C {lab_pin.sym} 800 -60 0 0 {name=l37 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 900 -60 0 0 {name=R8 W=0.35 L=72.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -90 0 1 {name=l38 sig_type=std_logic lab=TOP7}
C {lab_pin.sym} 900 -30 0 1 {name=l39 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 880 -60 0 0 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 980 -60 0 0 {name=R9 W=0.35 L=16.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -90 0 1 {name=l41 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 980 -30 0 1 {name=l42 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 960 -60 0 0 {name=l43 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1060 -60 0 0 {name=R10 W=0.35 L=15.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -90 0 1 {name=l44 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 1060 -30 0 1 {name=l45 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 1040 -60 0 0 {name=l46 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1140 -60 0 0 {name=R11 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -90 0 1 {name=l47 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 1140 -30 0 1 {name=l48 sig_type=std_logic lab=BOTTOM1}
C {lab_pin.sym} 1120 -60 0 0 {name=l49 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1220 -60 0 0 {name=R12 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -90 0 1 {name=l50 sig_type=std_logic lab=BOTTOM1}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 sig_type=std_logic lab=BOTTOM2}
C {lab_pin.sym} 1200 -60 0 0 {name=l52 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1300 -60 0 0 {name=R13 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -90 0 1 {name=l53 sig_type=std_logic lab=BOTTOM2}
C {lab_pin.sym} 1300 -30 0 1 {name=l54 sig_type=std_logic lab=BOTTOM3}
C {lab_pin.sym} 1280 -60 0 0 {name=l55 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1380 -60 0 0 {name=R14 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -90 0 1 {name=l56 sig_type=std_logic lab=BOTTOM3}
C {lab_pin.sym} 1380 -30 0 1 {name=l57 sig_type=std_logic lab=BOTTOM4}
C {lab_pin.sym} 1360 -60 0 0 {name=l58 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1460 -60 0 0 {name=R15 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 -90 0 1 {name=l59 sig_type=std_logic lab=BOTTOM4}
C {lab_pin.sym} 1460 -30 0 1 {name=l60 sig_type=std_logic lab=BOTTOM5}
C {lab_pin.sym} 1440 -60 0 0 {name=l61 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1540 -60 0 0 {name=R16 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -90 0 1 {name=l62 sig_type=std_logic lab=BOTTOM5}
C {lab_pin.sym} 1540 -30 0 1 {name=l63 sig_type=std_logic lab=BOTTOM6}
C {lab_pin.sym} 1520 -60 0 0 {name=l64 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1620 -60 0 0 {name=R17 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -90 0 1 {name=l65 sig_type=std_logic lab=BOTTOM6}
C {lab_pin.sym} 1620 -30 0 1 {name=l66 sig_type=std_logic lab=BOTTOM7}
C {lab_pin.sym} 1600 -60 0 0 {name=l67 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1700 -60 0 0 {name=R18 W=0.35 L=72.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -90 0 1 {name=l68 sig_type=std_logic lab=BOTTOM7}
C {lab_pin.sym} 1700 -30 0 1 {name=l69 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1680 -60 0 0 {name=l70 sig_type=std_logic lab=GND}
T {LOAD_EN buffer on SUPPLY. Thick-oxide input, since LOAD_EN may exceed SUPPLY} 300 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 160 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l71 sig_type=std_logic lab=LOAD_B}
C {lab_pin.sym} 320 160 0 0 {name=l72 sig_type=std_logic lab=LOAD_EN}
C {lab_pin.sym} 360 130 0 1 {name=l73 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 360 160 0 1 {name=l74 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 260 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l75 sig_type=std_logic lab=LOAD_B}
C {lab_pin.sym} 320 260 0 0 {name=l76 sig_type=std_logic lab=LOAD_EN}
C {lab_pin.sym} 360 290 0 1 {name=l77 sig_type=std_logic lab=GND}
C {lab_pin.sym} 360 260 0 1 {name=l78 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 460 160 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 190 0 1 {name=l79 sig_type=std_logic lab=LOAD_D}
C {lab_pin.sym} 440 160 0 0 {name=l80 sig_type=std_logic lab=LOAD_B}
C {lab_pin.sym} 480 130 0 1 {name=l81 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 480 160 0 1 {name=l82 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l83 sig_type=std_logic lab=LOAD_D}
C {lab_pin.sym} 440 260 0 0 {name=l84 sig_type=std_logic lab=LOAD_B}
C {lab_pin.sym} 480 290 0 1 {name=l85 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 260 0 1 {name=l86 sig_type=std_logic lab=GND}
T {Minimum transmission gate with equal halves, whose charges cancel. Two 1.8 pF MIM capacitors keep the rest under 0.5 mV} 600 86 0 0 0.2 0.2 {}
T {and halve the pull of the comparator inputs on the held value} 600 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l87 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 620 260 0 0 {name=l88 sig_type=std_logic lab=LOAD_B}
C {lab_pin.sym} 660 290 0 1 {name=l89 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 660 260 0 1 {name=l90 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l91 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 160 0 0 {name=l92 sig_type=std_logic lab=LOAD_D}
C {lab_pin.sym} 660 130 0 1 {name=l93 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 660 160 0 1 {name=l94 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 210 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 180 0 1 {name=l95 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 860 240 0 1 {name=l96 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 210 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 180 0 1 {name=l193 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 940 240 0 1 {name=l194 sig_type=std_logic lab=GND}
T {Upper comparator. UPPER above HOLD drives UPPER_OK high} 300 330 0 0 0.2 0.2 {}
T {Pair 6x3 for about 1.2 mV offset sigma. Long loads add little} 300 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 420 0 0 {name=M13 W=1 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 450 0 1 {name=l97 sig_type=std_logic lab=DIODE_U}
C {lab_pin.sym} 320 420 0 0 {name=l98 sig_type=std_logic lab=DIODE_U}
C {lab_pin.sym} 360 390 0 1 {name=l99 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 360 420 0 1 {name=l100 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=M14 W=1 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l101 sig_type=std_logic lab=FIRST_U}
C {lab_pin.sym} 480 420 0 0 {name=l102 sig_type=std_logic lab=DIODE_U}
C {lab_pin.sym} 520 390 0 1 {name=l103 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 520 420 0 1 {name=l104 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_01v8.sym} 340 540 0 0 {name=M15 W=6 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 510 0 1 {name=l105 sig_type=std_logic lab=DIODE_U}
C {lab_pin.sym} 320 540 0 0 {name=l106 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 360 570 0 1 {name=l107 sig_type=std_logic lab=TAIL_U}
C {lab_pin.sym} 360 540 0 1 {name=l108 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 500 540 0 0 {name=M16 W=6 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 510 0 1 {name=l109 sig_type=std_logic lab=FIRST_U}
C {lab_pin.sym} 480 540 0 0 {name=l110 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 520 570 0 1 {name=l111 sig_type=std_logic lab=TAIL_U}
C {lab_pin.sym} 520 540 0 1 {name=l112 sig_type=std_logic lab=GND}
T {Tail 8 x 50 nA and second stage 4 x 50 nA from NB} 300 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 660 0 0 {name=M17 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l113 sig_type=std_logic lab=TAIL_U}
C {lab_pin.sym} 400 660 0 0 {name=l114 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 690 0 1 {name=l115 sig_type=std_logic lab=GND}
C {lab_pin.sym} 440 660 0 1 {name=l116 sig_type=std_logic lab=GND}
T {A copy of the mirror against 4 units, so the second stage balances without a narrow-device offset} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 420 0 0 {name=M18 W=1 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l117 sig_type=std_logic lab=UPPER_OK}
C {lab_pin.sym} 640 420 0 0 {name=l118 sig_type=std_logic lab=FIRST_U}
C {lab_pin.sym} 680 390 0 1 {name=l119 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 680 420 0 1 {name=l120 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 540 0 0 {name=M19 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 510 0 1 {name=l121 sig_type=std_logic lab=UPPER_OK}
C {lab_pin.sym} 640 540 0 0 {name=l122 sig_type=std_logic lab=NB}
C {lab_pin.sym} 680 570 0 1 {name=l123 sig_type=std_logic lab=GND}
C {lab_pin.sym} 680 540 0 1 {name=l124 sig_type=std_logic lab=GND}
T {Lower comparator. LOWER above HOLD drives LOWER_HIGH high} 1000 330 0 0 0.2 0.2 {}
T {Pair 6x3 for about 1.2 mV offset sigma. Long loads add little} 1000 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 420 0 0 {name=M23 W=1 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l125 sig_type=std_logic lab=DIODE_L}
C {lab_pin.sym} 1020 420 0 0 {name=l126 sig_type=std_logic lab=DIODE_L}
C {lab_pin.sym} 1060 390 0 1 {name=l127 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 1060 420 0 1 {name=l128 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=M24 W=1 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l129 sig_type=std_logic lab=FIRST_L}
C {lab_pin.sym} 1180 420 0 0 {name=l130 sig_type=std_logic lab=DIODE_L}
C {lab_pin.sym} 1220 390 0 1 {name=l131 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 1220 420 0 1 {name=l132 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=M25 W=6 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l133 sig_type=std_logic lab=DIODE_L}
C {lab_pin.sym} 1020 540 0 0 {name=l134 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1060 570 0 1 {name=l135 sig_type=std_logic lab=TAIL_L}
C {lab_pin.sym} 1060 540 0 1 {name=l136 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=M26 W=6 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l137 sig_type=std_logic lab=FIRST_L}
C {lab_pin.sym} 1180 540 0 0 {name=l138 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 1220 570 0 1 {name=l139 sig_type=std_logic lab=TAIL_L}
C {lab_pin.sym} 1220 540 0 1 {name=l140 sig_type=std_logic lab=GND}
T {Tail 8 x 50 nA and second stage 4 x 50 nA from NB} 1000 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 660 0 0 {name=M27 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1140 630 0 1 {name=l141 sig_type=std_logic lab=TAIL_L}
C {lab_pin.sym} 1100 660 0 0 {name=l142 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1140 690 0 1 {name=l143 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1140 660 0 1 {name=l144 sig_type=std_logic lab=GND}
T {A copy of the mirror against 4 units, so the second stage balances without a narrow-device offset} 1300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 420 0 0 {name=M28 W=1 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l145 sig_type=std_logic lab=LOWER_HIGH}
C {lab_pin.sym} 1340 420 0 0 {name=l146 sig_type=std_logic lab=FIRST_L}
C {lab_pin.sym} 1380 390 0 1 {name=l147 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 1380 420 0 1 {name=l148 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 540 0 0 {name=M29 W=4 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 510 0 1 {name=l149 sig_type=std_logic lab=LOWER_HIGH}
C {lab_pin.sym} 1340 540 0 0 {name=l150 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 570 0 1 {name=l151 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1380 540 0 1 {name=l152 sig_type=std_logic lab=GND}
T {WIN_OK = UPPER_OK and not LOWER_HIGH. Long gates limit crowbar current on slow inputs} 300 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 820 0 0 {name=M33 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 850 0 1 {name=l153 sig_type=std_logic lab=UPPER_LOW}
C {lab_pin.sym} 320 820 0 0 {name=l154 sig_type=std_logic lab=UPPER_OK}
C {lab_pin.sym} 360 790 0 1 {name=l155 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 360 820 0 1 {name=l156 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_01v8.sym} 340 920 0 0 {name=M34 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 890 0 1 {name=l157 sig_type=std_logic lab=UPPER_LOW}
C {lab_pin.sym} 320 920 0 0 {name=l158 sig_type=std_logic lab=UPPER_OK}
C {lab_pin.sym} 360 950 0 1 {name=l159 sig_type=std_logic lab=GND}
C {lab_pin.sym} 360 920 0 1 {name=l160 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 500 820 0 0 {name=M35 W=0.84 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l161 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 480 820 0 0 {name=l162 sig_type=std_logic lab=UPPER_LOW}
C {lab_pin.sym} 520 790 0 1 {name=l163 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 520 820 0 1 {name=l164 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/pfet_01v8.sym} 500 920 0 0 {name=M36 W=0.84 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 950 0 1 {name=l165 sig_type=std_logic lab=WIN_OK}
C {lab_pin.sym} 480 920 0 0 {name=l166 sig_type=std_logic lab=LOWER_HIGH}
C {lab_pin.sym} 520 890 0 1 {name=l167 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 520 920 0 1 {name=l168 sig_type=std_logic lab=SUPPLY}
C {sky130_fd_pr/nfet_01v8.sym} 640 920 0 0 {name=M37 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 890 0 1 {name=l169 sig_type=std_logic lab=WIN_OK}
C {lab_pin.sym} 620 920 0 0 {name=l170 sig_type=std_logic lab=UPPER_LOW}
C {lab_pin.sym} 660 950 0 1 {name=l171 sig_type=std_logic lab=GND}
C {lab_pin.sym} 660 920 0 1 {name=l172 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 760 920 0 0 {name=M38 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 890 0 1 {name=l173 sig_type=std_logic lab=WIN_OK}
C {lab_pin.sym} 740 920 0 0 {name=l174 sig_type=std_logic lab=LOWER_HIGH}
C {lab_pin.sym} 780 950 0 1 {name=l175 sig_type=std_logic lab=GND}
C {lab_pin.sym} 780 920 0 1 {name=l176 sig_type=std_logic lab=GND}
T {estimated wire load} 300 1010 0 0 0.2 0.2 {}
C {capa.sym} 340 1080 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 1050 0 1 {name=l177 sig_type=std_logic lab=SUPPLY}
C {lab_pin.sym} 340 1110 0 1 {name=l178 sig_type=std_logic lab=GND}
C {capa.sym} 420 1080 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 1050 0 1 {name=l179 sig_type=std_logic lab=UPPER}
C {lab_pin.sym} 420 1110 0 1 {name=l180 sig_type=std_logic lab=GND}
C {capa.sym} 500 1080 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1050 0 1 {name=l181 sig_type=std_logic lab=LOWER}
C {lab_pin.sym} 500 1110 0 1 {name=l182 sig_type=std_logic lab=GND}
C {capa.sym} 580 1080 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 1050 0 1 {name=l183 sig_type=std_logic lab=MIDDLE}
C {lab_pin.sym} 580 1110 0 1 {name=l184 sig_type=std_logic lab=GND}
C {capa.sym} 660 1080 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 660 1050 0 1 {name=l185 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 660 1110 0 1 {name=l186 sig_type=std_logic lab=GND}
C {capa.sym} 740 1080 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 740 1050 0 1 {name=l187 sig_type=std_logic lab=WIN_OK}
C {lab_pin.sym} 740 1110 0 1 {name=l188 sig_type=std_logic lab=GND}
C {capa.sym} 820 1080 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 1050 0 1 {name=l189 sig_type=std_logic lab=TEST_B}
C {lab_pin.sym} 820 1110 0 1 {name=l190 sig_type=std_logic lab=GND}
C {capa.sym} 900 1080 0 0 {name=Cw8 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1050 0 1 {name=l191 sig_type=std_logic lab=NB}
C {lab_pin.sym} 900 1110 0 1 {name=l192 sig_type=std_logic lab=GND}
