* Cell with one 1.8 V device on VIN
.subckt bad_cell VIN OUT GND
XM1 OUT OUT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XM2 OUT OUT VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
.ends
