Invarail dropout at 20 mA

.include "$ROOT/netlist/invarail.spice"

* Supply swept down from 3.3 V, reference through its source impedance
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator at 20 mA, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 20m

.control
* Sweep from the typical supply at every corner, since the output at 2.1 V
* already sits a few millivolts low at ss_cold
dc Vsupply 3.3 1.8 -5m

* Find where VOUT has fallen 1 % below its value at 3.3 V
meas dc vout_nominal find v(vout) at=3.3
let limit = vout_nominal * 0.99
meas dc gate_drop find v(xdut.g) when v(vout)=$&limit fall=1
meas dc vin_drop find v(vin) when v(vout)=$&limit fall=1
let dropout = (vin_drop - limit) * 1000
echo "dropout_mv = $&dropout"
echo "gate_v = $&gate_drop"
.endc
.end
