Bias cell start-up and unit currents

.param ramp=100u
.param stop=400u
.csparam stop={stop}

* Supply ramp from 0 V through the source impedance
Vsource source 0 PWL(0 0 {ramp} {vdd})
Rsource source supply 10
Vcell supply vin 0

Xbias vin 0 pb nb bias

* Measured unit mirrors into loads 1 V from their rails
Xunit_p drain_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vmeter_p drain_p held_p 0
Vheld_p supply held_p 1
Xunit_n drain_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vmeter_n held_n drain_n 0
Vheld_n held_n 0 1

* Remaining unit loads, twenty on each gate in all
Xload_p1 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p2 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p3 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p4 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p5 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p6 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p7 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p8 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p9 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p10 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p11 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p12 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p13 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p14 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p15 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p16 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p17 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p18 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_p19 shared_p pb supply supply sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vshared_p supply shared_p 1
Xload_n1 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n2 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n3 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n4 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n5 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n6 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n7 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n8 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n9 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n10 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n11 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n12 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n13 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n14 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n15 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n16 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n17 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n18 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xload_n19 shared_n nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vshared_n shared_n 0 1

.save i(Vcell) i(Vmeter_p) i(Vmeter_n)

.control
set noaskquit
tran 0.1u $&stop 0 1u uic

* Take the settled currents
let settle_from = stop - 50u
meas tran cell_a avg i(Vcell) from=$&settle_from to=$&stop
meas tran unit_p_a avg i(Vmeter_p) from=$&settle_from to=$&stop
meas tran unit_n_a avg i(Vmeter_n) from=$&settle_from to=$&stop
let bias_ua = cell_a*1e6
let unit_p_na = unit_p_a*1e9
let unit_n_na = unit_n_a*1e9
echo "bias_ua = $&bias_ua"
echo "unit_p_na = $&unit_p_na"
echo "unit_n_na = $&unit_n_na"

* Find when the slower unit current first reaches 90 % of its final value
let threshold_p = 0.9*unit_p_a
let threshold_n = 0.9*unit_n_a
* Preset both times, since a failed measure keeps the old value. The figure is then left out and the run fails
let start_p = -1
let start_n = -1
meas tran start_p when i(Vmeter_p)=$&threshold_p rise=1
meas tran start_n when i(Vmeter_n)=$&threshold_n rise=1
let start_last = start_p
if start_n > start_p
  let start_last = start_n
end
if start_p > 0 & start_n > 0
  let start_us = 1e6*start_last
  echo "start_us = $&start_us"
else
  echo "start_us not found, a unit current never reached 90 % of its final value"
end
.endc
.end
