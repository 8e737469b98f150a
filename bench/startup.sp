Invarail start-up from 0 V

.include "$ROOT/netlist/invarail.spice"

* Supply ramped from 0 V in 1 ms, reference already present
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator at no load, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k

.tran 1u 3m uic
.save v(vout) v(vin) i(vsupply)

.control
run

* Last entry into the 4 % band, and the peak after it
meas tran entered when v(vout)=1.728 cross=last
meas tran peak max v(vout) from=$&entered to=3m
meas tran final find v(vout) at=3m
let settle = entered * 1e6
if peak > 1.872
  meas tran left when v(vout)=1.872 cross=last
  let settle = left * 1e6
end
echo "peak_v = $&peak"
echo "settle_us = $&settle"

* Highest output and supply current over the whole ramp
* The supply current includes the few milliamperes that charge the 1 uF
* output while it follows the ramp, and a drive left on while E sits at its
* floor shows above them.
meas tran vout_max max v(vout)
meas tran supply_min min i(vsupply)
let supply_peak = -supply_min * 1000
echo "vout_max_v = $&vout_max"
echo "supply_peak_ma = $&supply_peak"
.endc
.end
