* Ringing recovery with two dips after the first maximum
* VOUT falls to 1.700 V, rings up to 1.800 V, dips to 1.750 V and again to
* 1.770 V, and settles at 1.790 V. The deeper dip comes first, so the second
* dip is 40 mV. The last exit below the 17.9 mV band ends at 87.84 us, 37.84 us
* after the edge.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 55u 1.7 65u 1.8 75u 1.75 81u 1.785 87u 1.77
+ 95u 1.79 300u 1.79 301u 1.8 320u 1.8)
.tran 0.1u 320u
