Invarail whole-circuit function with the self-test from a settled idle output

* Self-test at a 1 MHz tester clock, with no application load, long after start-up
* The bleed's own 1 mA step is then the largest disturbance before the hold.
.param tester_period=1u
.param test_start=1505u
.param release_load=0

.include "$ROOT/bench/function.inc"
.end
