Invarail supply rejection against frequency

.include "$ROOT/netlist/invarail.spice"

* Supply with its ac ripple, reference through its source impedance
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator at 20 mA with the output capacitor
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 20m

.control
set wr_vecnames
set wr_singlescale
ac dec 20 10 10Meg
let gain = v(vout) / v(vin)
wrdata psrr.txt gain
let points = length(gain)
echo "points = $&points"
.endc
.end
