* Garbled waveform
* One voltage of the ringing recovery is a word.
.param rise1=50u fall1=300u
Vvout vout 0 pwl(0 1.8 50u 1.8 55u low 65u 1.8 75u 1.75 85u 1.79 300u 1.79
+ 301u 1.8 320u 1.8)
.tran 0.1u 320u
