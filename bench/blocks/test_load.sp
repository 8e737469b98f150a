Test load currents

* Output rail at its regulated value
Vout vout 0 1.8

* Enables from logic on VOUT, through its output resistance
Vtest test_drive 0 PWL(0 0 20u 0 20.02u 1.8)
Rtest test_drive test_en 3k
Vload load_drive 0 PWL(0 0 50u 0 50.02u 1.8)
Rload load_drive load_en 3k

Xload vout 0 test_en load_en test_load

.save i(Vout)

.control
set noaskquit
tran 20n 80u

* Average the rail current in each state
meas tran off_a avg i(Vout) from=15u to=20u
meas tran bleed_a avg i(Vout) from=40u to=50u
meas tran total_a avg i(Vout) from=70u to=80u

let off_na = -off_a*1e9
let bleed_ma = -bleed_a*1e3
let load_ma = -(total_a - bleed_a)*1e3
echo "off_na = $&off_na"
echo "bleed_ma = $&bleed_ma"
echo "load_ma = $&load_ma"
.endc
.end
