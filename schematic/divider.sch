v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} 0 -360 0 0 0.5 0.5 {}
T {Subthreshold diodes, each in its own well with bulk on source, so FB is SENSE/2 with no body effect} 0 -320 0 0 0.25 0.25 {}
T {L = 8 keeps the string near 5 nA at tt and 35 nA at ff, 70 C} 260 -210 0 0 0.2 0.2 {}
T {Equal MIM pair holds FB at SENSE/2 above the diode pole. The amplifier input adds only tens of fF} 260 -60 0 0 0.2 0.2 {}
C {iopin.sym} 20 -260 0 0 {name=p1 lab=SENSE}
C {iopin.sym} 20 -230 0 0 {name=p2 lab=FB}
C {iopin.sym} 20 -200 0 0 {name=p3 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -160 0 0 {name=M1 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -190 0 1 {name=l1 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 140 -160 0 1 {name=l2 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 100 -160 0 0 {name=l3 sig_type=std_logic lab=FB}
C {lab_pin.sym} 140 -130 0 1 {name=l4 sig_type=std_logic lab=FB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -40 0 0 {name=M2 W=2 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -70 0 1 {name=l5 sig_type=std_logic lab=FB}
C {lab_pin.sym} 140 -40 0 1 {name=l6 sig_type=std_logic lab=FB}
C {lab_pin.sym} 100 -40 0 0 {name=l7 sig_type=std_logic lab=GND}
C {lab_pin.sym} 140 -10 0 1 {name=l8 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -160 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l9 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 220 -130 0 1 {name=l10 sig_type=std_logic lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -40 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=FB}
C {lab_pin.sym} 220 -10 0 1 {name=l12 sig_type=std_logic lab=GND}
