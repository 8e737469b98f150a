Invarail output accuracy over line and load

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
.param line={vdd}
Vsupply supply 0 {line}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
* The load is a resistor set for each current at 1.8 V. A DC sweep of a
* current sink converged at some points only through ngspice's transient
* fallback, which left VOUT on an unsettled state up to 290 mV high.
.param load=0
Rload vout 0 {1.8/max(load, 1n)}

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

* Step the load through each decade at each supply and keep the extremes
foreach supply $supplies
  set high = 0
  set low = 10
  foreach current 0 1u 3u 10u 30u 100u 300u 1m 3m 10m 20m
    alterparam line = $supply
    alterparam load = $current
    reset
    op
    let out = v(vout)
    if out > $high
      set high = $&out
    end
    if out < $low
      set low = $&out
    end
    destroy all
  end
  echo "supply $supply V: VOUT from $low to $high V"
  echo "vout_v = $high"
  echo "vout_v = $low"
end
.endc
.end
