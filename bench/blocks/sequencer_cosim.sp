Sequencer in d_cosim

* Tester clock at 1 MHz through its source impedance
Vclock clock_drive 0 PULSE(0 {vio} 0.5u 20n 20n 0.48u 1u)
Rclock clock_drive clk 1k

* Test enable, a pass test and a fail test
Vtest test_drive 0 PWL(0 0 20u 0 20.02u {vio} 150u {vio} 150.02u 0 170u 0 170.02u {vio})
Rtest test_drive test_en 1k

* Window comparator output from the 1.8 V rail
* It is valid only in the clock period before the read edge, so a read one
* edge early or late gives the opposite result in both tests.
Vwindow window_drive 0 PWL(0 0 101u 0 101.02u 1.8 102u 1.8 102.02u 0 120u 0 120.02u 1.8
+ 251u 1.8 251.02u 0 252u 0 252.02u 1.8)
Rwindow window_drive win_ok 10k

* Gate loads of the window comparator and the test load
Cload_en load_en 0 100f
Ctest_done test_done 0 50f
Ctest_pass test_pass 0 50f

.include ../sequencer.inc

.control
save v(load_en) v(test_done) v(test_pass)
tran 10n 270u

* Measure in microseconds
* No measure has a from or to window, since those are read in seconds.
let time_us = time * 1e6
setscale time_us

* Check the first test, which must pass
meas tran load_en_rise_us when v(load_en)=0.9 rise=1
meas tran decide_delay_us trig v(load_en) val=0.9 rise=1 targ v(test_done) val=0.9 rise=1
meas tran load_en_fall_us when v(load_en)=0.9 fall=1
meas tran first_done_v find v(test_done) at=140
meas tran first_pass_v find v(test_pass) at=140

* Check the clear between clock edges and the second test, which must fail
meas tran clear_us when v(test_done)=0.9 fall=1
meas tran second_load_en_rise_us when v(load_en)=0.9 rise=2
meas tran second_decide_delay_us trig v(load_en) val=0.9 rise=2 targ v(test_done) val=0.9 rise=2
meas tran second_done_v find v(test_done) at=265
meas tran second_pass_v find v(test_pass) at=265
meas tran second_load_en_v find v(load_en) at=265
.endc
.end
