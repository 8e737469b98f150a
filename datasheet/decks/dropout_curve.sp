Invarail dropout against load

.include "$ROOT/netlist/invarail.spice"

* Supply swept down, reference through its source impedance
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator, test circuits off
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 20m

.control
set wr_vecnames
set wr_singlescale
* Sweep the supply down at each load and keep each curve
foreach current 1m 5m 10m 15m 20m
  alter Iload dc = $current
  dc Vsupply 3.3 1.6 -5m
  wrdata dropout_at_$current v(vin) v(vout)
  destroy all
end
echo "curves = 5"
.endc
.end
