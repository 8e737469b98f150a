Invarail load and line regulation curves

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 0

.control
set wr_vecnames
set wr_singlescale
* Sweep the load at the corner's supply
dc Iload 0 20m 0.5m
wrdata load_regulation.txt v(vout)

* Sweep the supply at 10 mA
alter Iload dc = 10m
dc Vsupply 2.1 5.0 0.05
wrdata line_regulation.txt v(vin) v(vout)
let points = length(v(vout))
echo "line_points = $&points"
.endc
.end
