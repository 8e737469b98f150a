* Run that stops before the release
* The ringing recovery, but the run ends at 250 us, before fall1.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 55u 1.7 65u 1.8 75u 1.75 85u 1.79 300u 1.79
+ 301u 1.8 320u 1.8)
.tran 0.1u 250u
