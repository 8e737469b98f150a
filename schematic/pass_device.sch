v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} 20 -560 0 0 {name=p1 lab=VIN}
C {iopin.sym} 20 -530 0 0 {name=p2 lab=G}
C {iopin.sym} 20 -500 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=MP W=100 L=0.5 nf=10 mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 -370 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {3 mm, 36 mA at G 0.3 V, 2.03 V, ss, 0 C} 240 -350 0 0 0.15 0.15 {}
C {capa.sym} 620 -400 0 0 {name=CW1 m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 -430 0 1 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 -370 0 1 {name=l6 sig_type=std_logic lab=VIN}
T {gate routing over the array} 560 -350 0 0 0.15 0.15 {}
