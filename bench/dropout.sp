Invarail dropout at 20 mA

.include "$ROOT/netlist/invarail.spice"

* Supply ramped down from 3.3 V, reference through its source impedance
* The ramp starts at the typical supply at every corner, since the output at
* 2.1 V already sits a few millivolts low at ss_cold. At 50 mV/ms the loop
* follows it as a series of operating points, and the 1 uF output takes only
* 50 uA, a quarter of a percent of the load, once VOUT falls with VIN.
.param vdd_start=3.3 vdd_stop=1.8 hold=1m ramp=30m
Vsupply supply 0 pwl(0 {vdd_start} {hold} {vdd_start} {hold+ramp} {vdd_stop})
.param corner_supply={vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator at 20 mA with its output capacitor, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 20m

.csparam hold={hold}
.csparam stop={hold+ramp}
.save v(vin) v(vout) v(xdut.g)

.control
* Ramp instead of a DC sweep, because a DC step that fails to converge
* restarts from gmin stepping and can land on a state far from the one before
tran 5u $&stop 0 5u

* Find where VOUT has fallen 1 % below its value at 3.3 V
meas tran vout_nominal find v(vout) at=$&hold
let limit = vout_nominal * 0.99
meas tran gate_drop find v(xdut.g) when v(vout)=$&limit fall=1 from=$&hold
meas tran vin_drop find v(vin) when v(vout)=$&limit fall=1 from=$&hold
let dropout = (vin_drop - limit) * 1000
echo "dropout_mv = $&dropout"
echo "gate_v = $&gate_drop"
.endc
.end
