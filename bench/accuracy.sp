Invarail output accuracy over line and load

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
* List the corner's supply and the ends of the line, each once
op
let corner = v(supply)
set supplies = ( $&corner 2.1 5.0 )
if abs(corner - 2.1) < 0.001
  set supplies = ( $&corner 5.0 )
end
if abs(corner - 5.0) < 0.001
  set supplies = ( $&corner 2.1 )
end
destroy all

* Sweep the load up from zero at each supply
foreach supply $supplies
  alter Vsupply dc = $supply
  dc Iload 0 20m 1m
  meas dc vout_idle find v(vout) at=0
  meas dc vout_full find v(vout) at=20m
  echo "vout_v = $&vout_idle"
  echo "vout_v = $&vout_full"
  destroy all
end
.endc
.end
