* Monotonic recovery with ripple after it
* VOUT falls from 1.800 to 1.710 V and recovers without a second dip to
* 1.790 V, then ripples by 0.4 mV peak to peak, under the turning threshold.
* It enters the 17.9 mV band at 66.05 us, 16.05 us after the edge.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 55u 1.71 60u 1.76 70u 1.78 90u 1.787 150u 1.79
+ 160u 1.7902 170u 1.7898 180u 1.7902 190u 1.7898 200u 1.7902 210u 1.7898
+ 220u 1.7902 230u 1.7898 240u 1.7902 250u 1.7898 260u 1.7902 270u 1.7898
+ 280u 1.79 300u 1.79 301u 1.8 320u 1.8)
.tran 0.1u 320u
