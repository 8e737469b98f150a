Invarail whole-circuit function with the self-test

* Self-test at a 1 MHz tester clock, 4 us after a 20 mA release
.param tester_period=1u
.param test_start=1005u
.param release_load=20m

.include "$ROOT/bench/function.inc"
.end
