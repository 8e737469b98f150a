Invarail load step waveform

.include "$ROOT/netlist/invarail.spice"

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Regulator, output capacitor and a 0 to 20 mA load with 1 us edges
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Vsense vout load 0
Iload load 0 pwl(0 0 100u 0 101u 20m 400u 20m 401u 0)

.save v(vout) i(Vsense)

.control
set wr_vecnames
set wr_singlescale
tran 100n 700u 0 1u
wrdata load_step.txt v(vout) i(Vsense)
let points = length(time)
echo "points = $&points"
.endc
.end
