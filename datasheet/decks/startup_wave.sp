Invarail start-up waveform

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

.save v(vout) v(vin)

.control
set wr_vecnames
set wr_singlescale
tran 1u 3m uic
wrdata startup.txt v(vout) v(vin)
let points = length(time)
echo "points = $&points"
.endc
.end
