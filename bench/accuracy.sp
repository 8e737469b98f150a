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
* The load is a resistor for 0, 1, 3, 10 ... 20 mA at 1.8 V
Rload vout 0 1.8G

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

* Step the load through each decade at each supply and keep the extremes.
* Each point starts from the one before, as a DC sweep would, because a
* fresh operating point at ff and 2.1 V needed ngspice's 10 us transient
* fallback, which leaves VOUT unsettled on 1 uF.
foreach supply $supplies
  alter Vsupply dc = $supply
  set high = 0
  set low = 10
  foreach resistance 1.8G 1.8Meg 600k 180k 60k 18k 6k 1.8k 600 180 90
    alter Rload resistance = $resistance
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
