Invarail ground current at no load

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

* Sequencer input flop on WIN_OK, supplied from VOUT
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
Xinput 0 win_ok 0 0 0 vout vout sync_q sky130_fd_sc_hd__dfrtp_1

.option method=gear
.tran 20u 40m
.save v(vout) i(Vsupply)

.control
run

* Average over the last 10 ms and check that VOUT has settled
meas tran supply_avg avg i(Vsupply) from=30m to=40m
meas tran vout_start find v(vout) at=30m
meas tran vout_end find v(vout) at=40m
let drift_na = abs(vout_end - vout_start) / 10m * 1u * 1e9
echo "drift_na = $&drift_na"
if drift_na < 5
  let ground = -supply_avg * 1e6
  echo "ground_ua = $&ground"
else
  echo "VOUT still moves, so no ground current is printed"
end
.endc
.end
