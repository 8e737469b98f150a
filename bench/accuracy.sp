Invarail output accuracy over line and load

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator with its output capacitor, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k

* Load staircase through each decade to 20 mA
* Each level is reached in 100 us and held for 8 ms, and VOUT is read at the
* end of each hold, so every figure is a settled point of one continuous run.
* The loop settles slowest between 1 and 30 uA, where 8 ms brings VOUT within
* 0.2 mV of the operating point at tt.
.param hold=8m edge=100u
.csparam hold={hold}
.csparam edge={edge}
Iload vout 0 pwl(0 1n {1*hold} 1n {1*hold+edge} 1u {2*hold} 1u {2*hold+edge} 3u
+ {3*hold} 3u {3*hold+edge} 10u {4*hold} 10u {4*hold+edge} 30u {5*hold} 30u {5*hold+edge} 100u
+ {6*hold} 100u {6*hold+edge} 300u {7*hold} 300u {7*hold+edge} 1m {8*hold} 1m {8*hold+edge} 3m
+ {9*hold} 3m {9*hold+edge} 10m {10*hold} 10m {10*hold+edge} 20m {11*hold} 20m)
.save v(vout) v(supply)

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

* Run the staircase at each supply and keep the extremes
* A transient replaces the operating points of each load, because a DC point
* that fails to converge falls back to a 10 us transient and leaves VOUT
* unsettled on 1 uF, far from its real value.
let stop = 11 * hold
foreach supply $supplies
  alter Vsupply dc = $supply
  tran 20u $&stop 0 20u
  set high = 0
  set low = 10
  foreach level 1 2 3 4 5 6 7 8 9 10 11
    let at = $level * hold - 1u
    let out = 0
    meas tran out find v(vout) at=$&at
    if out > $high
      set high = $&out
    end
    if out < $low
      set low = $&out
    end
  end
  echo "supply $supply V: VOUT from $low to $high V"
  echo "vout_v = $high"
  echo "vout_v = $low"
  destroy all
end
.endc
.end
