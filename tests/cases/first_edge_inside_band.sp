* Small step that never leaves the band
* VOUT falls by 10 mV and recovers monotonically to 1.795 V, so it never
* leaves the 17.95 mV band, the settling time is 0 and there is no dip.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 52u 1.79 70u 1.795 300u 1.795 301u 1.8 320u 1.8)
.tran 0.1u 320u
