Invarail dropout against load

.include "$ROOT/netlist/invarail.spice"

* Supply ramped down, reference through its source impedance
* A slow ramp instead of a DC sweep, as in the dropout bench, since a DC step
* that fails to converge restarts from gmin stepping and can land far from
* the point before. At 50 mV/ms the 1 uF output takes only 50 uA.
.param vdd_start=3.3 vdd_stop=1.6 ramp=34m
Vsupply supply 0 pwl(0 {vdd_start} {ramp} {vdd_stop})
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator with its output capacitor, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 20m

.csparam ramp={ramp}
.save v(vin) v(vout)

.control
set wr_vecnames
set wr_singlescale

* Ramp the supply down at each load and keep each curve
foreach current 1m 5m 10m 15m 20m
  alter Iload dc = $current
  tran 5u $&ramp 0 5u
  wrdata dropout_at_$current v(vin) v(vout)
  destroy all
end
echo "curves = 5"
.endc
.end
