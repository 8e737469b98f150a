Invarail whole-circuit function with the self-test at 100 kHz

* Self-test at a 100 kHz tester clock, 4 us after a 20 mA release
.param tester_period=10u
.param test_start=1005u
.param release_load=20m

.include "$ROOT/bench/function.inc"
.end
