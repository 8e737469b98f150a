* Ringing that stays below the final value
* VOUT falls to 1.700 V, turns at 1.775 V, dips to 1.765 V, turns at 1.782 V,
* dips to 1.760 V and settles at 1.790 V. The first maximum lies below the
* final value, and the deeper dip comes second, so the second dip is 30 mV.
* The last exit below the 17.9 mV band ends at 84.03 us, 34.03 us after the
* edge.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 55u 1.7 62u 1.775 68u 1.765 74u 1.782 80u 1.76
+ 90u 1.79 300u 1.79 301u 1.8 320u 1.8)
.tran 0.1u 320u
