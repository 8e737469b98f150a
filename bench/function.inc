* Whole-circuit function with the self-test

.include "$ROOT/netlist/invarail.spice"
.include "$ROOT/bench/sequencer.inc"

* Self-test timing
* The sequencer bleeds for 256 periods, loads for 18, and the run ends 31 us
* after its decision.
.param bleed_cycles=256
.param run_stop={test_start + (bleed_cycles + 20) * tester_period + 31u}

* Supply ramped in 100 us, reference through its source impedance
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator with its output capacitor and the application load
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Iload vout 0 pwl(0 0 700u 0 701u {release_load} 1000u {release_load} 1001u 0)

* Tester clock and TEST_EN, low through the supply ramp
Vclock clock_source 0 pulse(0 1.8 0.5u 20n 20n {tester_period / 2 - 20n} {tester_period})
Rclock clock_source clk 1k
Vtest test_source 0 pwl(0 0 {test_start} 0 {test_start + 20n} 1.8)
Rtest test_source test_en 1k

.tran {tester_period / 10} {run_stop} uic
.save v(vout) v(vin) v(test_en) v(load_en) v(win_ok) v(test_done) v(test_pass) v(xdut.g)

.control
run

* Settled output at no load, at the application load and after the self-test
meas tran idle avg v(vout) from=680u to=690u
meas tran loaded avg v(vout) from=980u to=990u
meas tran done_rise when v(test_done)=0.9 rise=1
let tested_from = done_rise + 11.5u
let tested_to = done_rise + 21.5u
meas tran tested avg v(vout) from=$&tested_from to=$&tested_to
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
let pass_at = done_rise + 26.5u
meas tran pass_level find v(test_pass) at=$&pass_at
let load_en_us = load_en_rise * 1e6
let done_us = done_rise * 1e6
echo "load_en_us = $&load_en_us"
echo "test_done_us = $&done_us"
if pass_level > 0.9
  echo "selftest_pass = 1"
else
  echo "selftest_pass = 0"
end

* Slope of VOUT over the 10 us before LOAD_EN starts to rise
* The window holds its middle tap on this edge, so VOUT must be settled here.
meas tran vout_at_load find v(vout) when v(load_en)=0.1 rise=1
meas tran load_en_start when v(load_en)=0.1 rise=1
let slope_from = load_en_start - 10u

* Take both ends from VOUT less its level at the load
* A meas result keeps seven digits, which alone would round a slope under
* 0.1 uV/us to 0.
let vout_change = v(vout) - vout_at_load
meas tran change_at_load find vout_change when v(load_en)=0.1 rise=1
meas tran change_before_load find vout_change at=$&slope_from
let hold_slope_mv_us = (change_at_load - change_before_load) * 1e3 / 10
echo "hold_slope_mv_us = $&hold_slope_mv_us"
.endc
