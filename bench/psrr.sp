Invarail supply rejection at 20 mA

.include "$ROOT/netlist/invarail.spice"

* Supply with its ac ripple, reference through its source impedance
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator at 20 mA
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 20m

.control
ac dec 10 100 1Meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100_db find rejection at=100
.endc
.end
