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

* Sweep the load from zero at each supply, finely through the light loads
foreach supply $supplies
  alter Vsupply dc = $supply
  dc Iload 0 200u 10u
  let high = vecmax(v(vout))
  let low = vecmin(v(vout))
  set light_high = $&high
  set light_low = $&low
  dc Iload 0 20m 500u
  let high = vecmax(v(vout))
  let low = vecmin(v(vout))

  * Keep the extremes of both sweeps
  if $light_high > high
    let high = $light_high
  end
  if $light_low < low
    let low = $light_low
  end
  echo "supply $supply V: VOUT from $&low to $&high V"
  echo "vout_v = $&high"
  echo "vout_v = $&low"
  destroy all
end
.endc
.end
