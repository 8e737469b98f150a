Invarail dropout at 20 mA

.include "$ROOT/netlist/invarail.spice"

* Supply swept down from the corner's value, reference through its source impedance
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
* Read the corner's supply from the operating point
op
let top = v(supply)
set supply_top = $&top
dc Vsupply $supply_top 1.8 -5m

* Find where VOUT has fallen 1 % below its value at the corner's supply
meas dc vout_nominal find v(vout) at=$supply_top
let limit = vout_nominal * 0.99
meas dc gate_drop find v(xdut.g) when v(vout)=$&limit fall=1
meas dc vin_drop find v(vin) when v(vout)=$&limit fall=1
let dropout = (vin_drop - limit) * 1000
echo "dropout_mv = $&dropout"
echo "gate_v = $&gate_drop"
.endc
.end
