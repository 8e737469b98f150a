Invarail whole-circuit function with the self-test

.include "$ROOT/netlist/invarail.spice"
.include "$ROOT/bench/sequencer.inc"

* Supply ramped in 100 us, reference through its source impedance
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator with its output capacitor and the application load
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Iload vout 0 pwl(0 0 700u 0 701u 20m 1000u 20m 1001u 0)

* Tester clock at 1 MHz and TEST_EN, low through the supply ramp
Vclock clock_source 0 pulse(0 1.8 0.5u 20n 20n 480n 1u)
Rclock clock_source clk 1k
Vtest test_source 0 pwl(0 0 1005u 0 1005.02u 1.8)
Rtest test_source test_en 1k

.tran 0.1u 1120u uic
.save v(vout) v(vin) v(test_en) v(load_en) v(win_ok) v(test_done) v(test_pass) v(xdut.g)

.control
run

* Settled output at no load, at 20 mA and after the self-test
meas tran idle avg v(vout) from=680u to=690u
meas tran loaded avg v(vout) from=980u to=990u
meas tran tested avg v(vout) from=1100u to=1110u
let errors = abs(vector(3))
let errors[0] = abs(idle - 1.8) / 1.8 * 100
let errors[1] = abs(loaded - 1.8) / 1.8 * 100
let errors[2] = abs(tested - 1.8) / 1.8 * 100
let error_pct = vecmax(errors)
echo "error_pct = $&error_pct"

* Start-up, load steps and the self-test
meas tran start_low min v(vout) from=701u to=800u
meas tran release_high max v(vout) from=1001u to=1060u
meas tran load_en_rise when v(load_en)=0.9 rise=1
meas tran done_rise when v(test_done)=0.9 rise=1
meas tran pass_level find v(test_pass) at=1115u
let load_en_us = load_en_rise * 1e6
let done_us = done_rise * 1e6
echo "load_en_us = $&load_en_us"
echo "test_done_us = $&done_us"
if pass_level > 0.9
  echo "selftest_pass = 1"
else
  echo "selftest_pass = 0"
end
.endc
.end
