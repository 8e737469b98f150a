* Recovery that tells the band, the sign and the reference apart
* VOUT starts at 1.800 V and settles at 1.780 V. It falls to 1.690 V, rings
* up to 1.830 V, dips to 1.745 V and peaks again at 1.805 V. The last exit is
* above the 17.8 mV band and ends at 88.88 us, 38.88 us after the edge. The
* second dip is 35 mV below the final value, against 55 mV below the start,
* 85 mV below the first maximum and 90 mV for the first minimum, and the
* highest point after the first maximum is 25 mV above the final value.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 56u 1.69 66u 1.83 76u 1.745 86u 1.805
+ 96u 1.78 300u 1.78 301u 1.8 320u 1.8)
.tran 0.1u 320u
