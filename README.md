# Invarail

Invarail is a 1.8 V, 20 mA low-dropout regulator on SKY130 for the always-on
domain of an image sensor. It runs from 2.1 to 5.0 V at 0 to 70 C, takes a
0.9 V reference from outside and drives a 1 uF output capacitor with 20 mOhm
ESR. At no load it draws under 2 uA. A folded-cascode error amplifier drives
an adaptively biased source-follower buffer with shunt feedback, which drives
a 3 mm PMOS pass device. A capacitively coupled transistor helps the output
back down after a load release. For production test, a window comparator and
a switched 10 mA load, both powered only while TEST_EN is high, let a small
sequencer tell the tester whether the loop recovers.

```
 VIN ─┬───────────┬─────────────┬──────────────┐
      │           │             │              │
    bias ─PB,NB─► error_amp ─E─► buffer ──G──► pass_device ──┬── VOUT ── load, 1 uF
                  Cc to VOUT     BOOST ▲ to amp               │
                      ▲                │   overshoot ◄── G ───┤  Cb on G, M17 on VOUT
  VREF 0.9 V ─────────┘ FB ◄── divider ◄── SENSE ◄────────────┘  tied at the load
  TEST_EN ─► window_comparator, test_load on VOUT ─ WIN_OK ─► sequencer ─ LOAD_EN
```

The datasheet, with the electrical characteristics and the main curves, is
`doc/datasheet.md`.

## Results

Every figure below comes from `signoff run signoff/invarail.toml` on the
design of e2702dc, and `.ci/run` repeats that run on a fresh clone. The error
amplifier, the buffer and the overshoot network are simulated from their
extracted layouts, and every other block from its schematic netlist, so
signoff words the rows as met on the schematic. The accuracy and window rows
include 30 fixed-seed mismatch samples at each corner. The corner tt is
typical process at 3.3 V and 27 C, ss_cold is slow process with high
resistors and capacitors at 2.1 V and 0 C, and ff_hot is fast process with
low resistors and capacitors at 5.0 V and 70 C.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Ground current at no load, 3.3 V | at most 2 uA | 0.908 uA | | | met |
| Ground current, stretch | at most 1 uA | 0.908 uA | | | met |
| Dropout at 20 mA, nominal at 3.3 V | at most 250 mV | 123.9 mV | 223.1 mV | 98.0 mV | met |
| Phase margin, 0 to 20 mA, resistor load, both breaks | at least 45 deg | 51.9 deg | 59.4 deg | 50.5 deg | met |
| Buffer peaking, 0 to 20 mA | at most 3 dB | 0.11 dB | 1.30 dB | 0.06 dB | met |
| Undershoot, 0 to 20 mA, worst of three edges | at most 100 mV | 83.8 mV | 52.9 mV | 80.3 mV | met |
| Overshoot, 20 mA to 0 | at most 60 mV | 15.8 mV | 16.5 mV | 15.6 mV | met |
| Output accuracy | 1.728 to 1.872 V | 1.768 to 1.815 V | 1.760 to 1.813 V | 1.770 to 1.819 V | met |
| Window half-width | 30 to 70 mV | 43.1 to 57.3 mV | 42.2 to 57.2 mV | 44.1 to 58.5 mV | met |
| Supply rejection at 10 kHz, stretch | at least 40 dB | 36.0 dB | 29.8 dB | 46.7 dB | missed |
| Regulation, whole circuit, typical | at most 4 % | 0.44 % | | | met |
| Regulation, whole circuit | at most 4 % | 0.44 % | 0.82 % | 1.05 % | met |
| Self-test on a good part | 1 | 1 | 1 | 1 | met |
| Start-up settling | at most 1000 us | 543 us | 917 us | 352 us | met |
| Model undershoot against the transistors | at most 15 % | 4.3 % | 11.1 % | 0.2 % | met, model |

The sequencer's rows come from the same run. Its self-checking bench around
the model counts 0 failures of 64 checks, the Icarus reset test 0 unknown
outputs, and the OpenROAD flow gives 0 violations, 798.3 ns of setup slack at
the slow corner and 0.208 ns of hold slack at the fast corner, each with a
5 % derate.

The project adds rows of its own. The held middle tap of the window moves
by at most 2 mV at the output across the LOAD_EN edge (0.18, 0.13 and 0.35 mV
at tt, ss_cold and ff_hot), and WIN_OK stays below 100 mV while TEST_EN is low
(under a nanovolt at every corner). The output's slope over the 10 us before
LOAD_EN stays within the 2 mV of hold error over the 16 cycles to the read,
0.125 mV/us at 1 MHz and 0.0125 mV/us at 100 kHz. It is at most
0.0007 mV/us after a 20 mA release at 1 MHz, 0.0117 mV/us from an idle
output at 1 MHz and 0.000003 mV/us at 100 kHz. A bleed of 64 cycles would
still have passed the idle case at tt (0.085 mV/us in a `function_idle`
run at tt with the 64-cycle sequencer, on the circuit of b8160be), so the limit guards the hold error, not the bleed's
length. `signoff/error_amp.toml`, `signoff/buffer.toml` and
`signoff/overshoot.toml` end SIGNOFF PASS, with DRC and LVS clean.

`signoff/loop_crossings.toml` runs the loop bench, both breaks and every
load from 0 to 20 mA, on the extracted core at the ten crossings of 2.1 and
5.0 V with 0 and 70 C at typical, slow and fast transistors that the three
corners above leave out. Slow transistors take high resistors and
capacitors there, and fast ones low. Its row `crossing_phase_margin` holds
the loop to at least 45 degrees, and it ends SIGNOFF PASS. The figures
below are the lowest margin of each crossing, from `signoff run
signoff/loop_crossings.toml` on the design of e2702dc, and for the two
sign-off corners named in the table from the run above.

| Transistors | 2.1 V, 0 C | 2.1 V, 70 C | 5.0 V, 0 C | 5.0 V, 70 C |
|---|---|---|---|---|
| tt | 56.6 deg | 52.2 deg | 49.4 deg | 48.5 deg |
| ss, high passives | 59.4 deg (ss_cold) | 54.1 deg | 48.6 deg | 47.4 deg |
| ff, low passives | 52.8 deg | 50.1 deg | 49.4 deg | 50.5 deg (ff_hot) |

The project also sets itself targets beyond the specification, which are
not rows. The table gives them with their figures from the same run, from
the loop's crossings above and from the crossings of the ranges, run
outside CI with `bench/design.toml` on the same design (design notes,
"Crossings of the ranges").

| Target | tt | ss_cold | ff_hot | Crossings | Status |
|---|---|---|---|---|---|
| Undershoot at most 80 mV, worst of three edges | 83.8 mV | 52.9 mV | 80.3 mV | 46.7 to 92.3 mV | missed at tt, ff_hot and ff, 70 C, 5 V, high passives |
| First edge settles within 1 % without a second dip deeper than 5 mV | 38.9 us, 40.5 mV | 39.7 us, 24.5 mV | 32.8 us, 35.2 mV | 27.0 to 47.4 us, 24.1 to 45.9 mV | dip missed |
| Dropout at most 200 mV | 123.9 mV | 223.1 mV | 98.0 mV | 98.0 to 224.6 mV | missed at ss_cold and both slow crossings |
| Phase margin at least 50 deg | 51.9 deg | 59.4 deg | 50.5 deg | 47.4 to 56.9 deg | met at the corners and at 2.1 V, missed at the five crossings at 5.0 V |

The dropout at the crossings was not run again on this design, because CLS
changes no operating point, and its range is that of 882c7cf. The
dropout at the three corners above is unchanged to 0.1 mV.

The load step bench prints the settling time of the first 0 to 20 mA edge to
within 1 % of its final value (`settle_us`) and the depth of any second dip
below that value (`second_dip_mv`). The second dip comes from the boost,
whose capacitor CB charges for about 40 us after the edge, and the design
notes describe it.

Three faults of the circuit and one of the logic are planted, and the same
run catches each of them.

| Fault | Patch | Caught by |
|---|---|---|
| Cc returned to E instead of FOLD_E, in the amplifier's schematic and layout alike, so LVS still matches | `tests/faults/error_amp_cc_to_e.patch` | phase margin row, 8.2 deg at ss_cold |
| Pass device of 1 mm instead of 3 mm, which moves the model's fitted `pass_specific` from 1.56 to 0.37 mA at tt | `tests/faults/pass_device_width.patch` | phase margin row, 35.7 deg at ff_hot |
| Sequencer reads WIN_OK one edge early | `tests/faults/sequencer_early_read.patch` | sequencer bench, 88 failures |
| FILTER routed to the drain of MP18 in the overshoot network's layout | `tests/faults/overshoot_swapped_mirror_drain.patch` | LVS of `signoff/overshoot.toml` |

The verdict of the whole run is SIGNOFF PASS. The stretch row on supply
rejection is printed and missed, and `signoff/pending`, which CI prints at
the end, lists it with the project's open cases. At ss_cold the follower
carries only part of G's pull-down at light load, and at ff, 70 C and 2.1 V
the low-side path takes G from about 30 uA. The loop under mismatch at
ss_cold, run outside CI on ten fixed-seed samples of the design of
e2702dc, keeps less than 45 degrees in one of them (27.1 degrees on the
break at SENSE at 100 uA).

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | Input, 2.1 to 5.0 V, rising no faster than 29 mV/us |
| VOUT | output | Regulated 1.8 V, up to 20 mA |
| SENSE | input | Kelvin sense for the divider, tied to VOUT at the load |
| GND | supply | Ground |
| VREF | input | 0.9 V reference |
| TEST_EN | input | Powers the window comparator and the 1 mA bleed |
| LOAD_EN | input | Adds the 10 mA test load while TEST_EN is high |
| WIN_OK | output | High while VOUT is inside the window around its held value, held low while TEST_EN is low |

TEST_EN must be low while VIN ramps up, and a test starts on its rising edge.
The sequencer runs on the tester clock, raises LOAD_EN after 256 cycles of
bleed, captures WIN_OK on the 16th clock edge after that, and raises test_done
two edges later with test_pass. The bleed is that long so that VOUT has
settled from the bleed's own 1 mA step before the window holds its middle tap,
also at a 1 MHz clock.

## Pass gate drive

The buffer moves the pass gate G between the amplifier's output E and the
3 mm pass device. At light load the PMOS follower M12, in its own n-well on
G, sets G one source-gate voltage above E, and its drain current, mirrored
eight times by M14 onto G, is the shunt feedback against the pull-up MUP and
M15, a 1/1000 copy of the pass device. Near E's floor a low-side path takes
G further down. ML5, with its gate on E, conducts from LOW_SOURCE, which ML4
holds from a reference stack, and ML9 mirrors that current 120 times onto G.
MX keeps M15 in the triode region with the pass device once G is low, so
that M15 does not overcopy the load at the dropout point. CLS, a 0.6 pF
capacitor on LOW_SOURCE, bypasses ML4's degeneration of ML5 near the loop's
crossover. The lead that this gives the low-side path offsets the pole on G,
which keeps the loop's margin at 2.1 V and 70 C, where the path holds G at
full load. The page `doc/gate_drive.md` gives the sizes, the operating
points and the reasons.

| Load at ss_cold | G | E | Follower's share of the pull-down on G |
|---|---|---|---|
| 0 | 1.401 V | 0.650 V | 38.5 % |
| 1 uA | 1.325 V | 0.628 V | 9.3 % |
| 30 uA | 1.181 V | 0.564 V | 0.3 % |
| 1 mA | 1.003 V | 0.426 V | 0 % |
| 20 mA | 0.625 V | 0.251 V | 0 % |

The table comes from `signoff sim bench/design.toml operating_point --corner
ss_cold --schematic`. At tt and ff_hot the follower carries more than 97 % of
the pull-down at every load.

## Sequencer bench

The sequencer is signed off by the command bench `sequencer`
(`bench/sequencer.py`), which runs once, without corners. It runs the
Verilator build of `rtl/sequencer.sv` in ngspice through d_cosim, beside the
Verilog-A model of the regulator with its 1 uF output capacitor, in the four
sessions below. It then runs the reset test in Icarus. Build both views with
`make rtl model` before you run `signoff sim signoff/invarail.toml sequencer`.

| Session | Tester clock | Part | TEST_EN | Expected |
|---|---|---|---|---|
| good_1mhz | 1 MHz | model defaults | one test | pass |
| good_100khz | 100 kHz | model defaults | one test | pass |
| slow_1mhz | 1 MHz | 1 uF on the pass gate instead of about 3 pF | one test | fail |
| drop_1mhz | 1 MHz | model defaults | dropped 8.5 cycles after LOAD_EN, then one full test | cleared, then pass |

The tester drives the clock and TEST_EN with 20 ns edges through 1 kOhm. The
bridges sample at 0.9 V and drive 20 ns edges through 3 kOhm. TEST_EN and
LOAD_EN carry the gate load of the test load and the window comparator
(1.73 pF and 0.88 pF, from an AC run of both cells at tt), and test_done and
test_pass each drive a 20 pF tester channel. For each test the bench checks
that LOAD_EN rises 257.5 cycles after TEST_EN, that the 10 mA load pulls VOUT
down, that test_done rises 18 cycles after LOAD_EN and LOAD_EN falls with
it, that WIN_OK at the 16th edge and test_pass both give the expected result,
and that the result holds until TEST_EN falls. After each fall of TEST_EN,
LOAD_EN, test_done and test_pass must be low within a quarter cycle. Each
check that does not hold is printed with FAIL and counted. The bench stops
with an error, and the rows fail, when a simulation does not run to its end,
when d_cosim cannot load the sequencer, or when the model ignores a
parameter.

| Figure | Row | Limit | Value |
|---|---|---|---|
| failures | sequencer_bench | at most 0 | 0 of 64 checks |
| unknown_outputs | sequencer_reset | at most 0 | 0 |

The figure `failures` adds the failures of the Icarus reset test to those of
the ngspice sessions, which the bench also prints apart. The values come
from the model. The planted logic fault makes the sequencer decide one edge
early, as if the synchroniser on WIN_OK had a single stage, so it reads
WIN_OK on the 15th edge. Every session of the bench then sees test_done 17
cycles after LOAD_EN.

## Drawn cells

The overshoot network is drawn by `layout/overshoot.tcl`, a Magic script that
places the kit's device generators and draws its own wires. The MIM
capacitors sit on the left with CF below CB. Rb is one snake of 40 segments
of 50 um in its own ring of p taps. M17, M20 beside it in the same
orientation, and M18 form a row in a ring of p taps tied to GND. The mirror
pair MP19 and MP18 sits side by side above that row, in an n well whose ring
is tied to VOUT. Every source, drain and used gate is brought up to metal 2
by a via on its contact, the nets between blocks run in rows of metal 3 under
the cell, and the capacitor plates come down to those rows on metal 4. The
ports GND, G, VOUT and NB and the probed net SENSE_GATE are labelled in the
top cell.

![Overshoot network layout](doc/overshoot_layout.png)

`signoff/invarail.toml` simulates the extraction of this layout in place of
the schematic, which has no wire load of its own any more.
`signoff/overshoot.toml` signs the cell off alone with DRC, LVS and its own
discharge bench. That bench holds VOUT at 1.8 V, feeds NB from a unit diode at
50 nA, and raises G by 0.3 V in 1 us through 10 kOhm, as on a 20 mA release.
The figures below are extracted, from the CI run of ae169b6.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| M17 standing current | 100 to 250 nA | 145.61 nA | 192.19 nA | 116.08 nA | met |
| M17 peak current | at least 1.5 uA | 2.8498 uA | 3.6782 uA | 2.0516 uA | met |

The planted layout fault routes FILTER to the drain of MP18 instead of MP19,
and LVS catches it.

The error amplifier is drawn by `layout/error_amp.tcl` in the same way. Its
transistors stand in three rows. The lower NMOS row holds the fold sinks M3
and M4 as two fingers each in the order M3 M4 M4 M3, with a dummy at each
end. The upper NMOS row holds MS1 and MS2 as four fingers each in the order
MS1 MS2 MS2 MS1 MS1 MS2 MS2 MS1 between the two fingers of MS3, then MD, the
cascodes M5 and M6 as 3 um fingers interdigitated as M5 M6 M6 M5, MB2 and
MK3. Both NMOS rows share one ring of p taps on GND. The PMOS row holds the
input pair as four fingers each in the common-centroid order M1 M2 M2 M1 M1
M2 M2 M1 with a dummy at each end, the mirror M7 and M8 as M7 M8 M8 M7, then
MS4, MS5, the two fingers of MT, MB1 and MK1, in an n well whose ring of n
taps is tied to VIN. MK2 and MK4 sit beside it in wells of their own, tied
to CLAMP_HIGH and E. Every terminal drops on metal 2 to a channel of metal 3
tracks under its row, and the tracks meet on metal 4 trunks left of the
rings, where the ports are labelled at the lower edge. E runs last in each
channel beside GND, and neither E nor MIRROR runs beside CASCODE, whose
50 nA diode leaves it at high impedance. E has its own trunk beside the
cascodes. Cc stands above the rows as five units of 29.89 um, three in a
row with two above them, and CB above it as six units of 28.48 um, each
array joined by metal 4 bars. CE from E and CD from CASCODE, one unit of
12 um each, sit to the right of Cc. The cell is 149.5 um by 217.4 um
(32492 um2).

![Error amplifier layout](doc/error_amp_layout.png)

The schematic states what is drawn. M1 and M2 have four fingers, MS1 and
MS2 four, and M3, M4, M5, M6, M7, M8, MT and MS3 two each. Cc is five units
and CB six.

`signoff/error_amp.toml` signs the cell off alone with DRC, LVS and its own
bench. That bench feeds PB and NB from unit diodes at 50 nA with 2 pF each,
holds VREF at 0.9 V, VOUT at 1.8 V through 1 kOhm and FB through 20 MOhm,
loads E with a copy of the buffer's follower M12, and sweeps FB across VREF.
It reads the gain and the offset where E is halfway between its floor and
the clamp. The figures below are extracted, from `signoff run
signoff/error_amp.toml` on the design of 882c7cf.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DC gain | 30 to 50 dB | 40.04 dB | 37.09 dB | 42.58 dB | met |
| Input offset | -36 to 36 mV | -21.5 to 1.8 mV | not judged | not judged | met |

The sign-off judges the offset on its 30 samples at tt only. The tail MT
carries about 75 nA instead of the 50 nA of one PB unit, which raised the
gain by about 4.5 dB and halved the offset's spread. The design notes give
the details.

The buffer is drawn by `layout/buffer.tcl`. A table at its top holds each
transistor's width, length, fingers and units, and the rows, rings, channels
and trunks follow from it, so a new size is a one-line edit there and in the
schematic. The lower NMOS row holds M13 between two groups of four fingers of
M14, with a dummy at each end, then the gate capacitor MCX, ML2 and ML3. The
upper NMOS row holds MLS, then ML8 interdigitated with the three fingers of
ML9 between two dummies, then ML4 as two units of ten fingers. Both rows
share one ring of p taps on GND. The PMOS row holds M12 as two fingers in an
n well tied to G, ML5 as three fingers in a well tied to LOW_SOURCE, MX in a
well tied to M15_DRAIN, and in a well tied to VIN the order MLIMIT, M15 M16
M15 and MUP between dummies, then ML1, so that M15_DRAIN stays short. The
gates of each unit meet on a metal 1 bar below it, and every terminal drops
on metal 2 to a channel of metal 3 tracks under its row. The tracks meet
metal 4 trunks left of the rings, where the ports are labelled at the lower
edge. G has a 1.5 um track in each channel, with a GND track under it, and a
2 um trunk next to the rings. E, G and PB never run beside one another or
beside an inner net. CLS, a MIM capacitor of 17.5 um, stands above the PMOS
row. Its top plate joins the LOW_SOURCE trunk by a metal 4 bar above it, and
its bottom plate the GND trunk by a bar below it. The cell is 84.7 um by
104.0 um (8814 um2).

![Buffer layout](doc/buffer_layout.png)

The schematic states what is drawn. M12 and M15 have two fingers, ML5 and
ML9 three, M14 eight and ML4 twenty.

`signoff/buffer.toml` signs the cell off alone with DRC, LVS and its own
bench. That bench holds VIN at the dropout point (2.032 V) at every corner,
feeds PB and NB from unit diodes at 50 nA, loads G with a copy of the pass
device whose drain sits 250 mV below VIN, and loads BOOST with the
amplifier's diode MD and CB. E falls within 1 us from 1.0 V to 0.2 V, the
amplifier's floor under the 20 mA boost, and the bench reads the lowest G.
The figures below are extracted, from `signoff run signoff/buffer.toml` on
the design of e2702dc.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Lowest G with E at its floor | at most 0.3 V | 0.033 V | 0.275 V | 0.024 V | met |

The schematic gives 0.237 V at ss_cold (`signoff sim signoff/buffer.toml
pulldown --corner ss_cold --schematic`). Magic extracts each finger as its
own device, and the kit's model gives a few millivolts more gate floor for
each split device than for one device with several fingers.

## Sequencer flow

The sequencer goes through the stock OpenROAD flow on the sky130hd cells with
`flow/run_flow.py`, which runs the flow in `build/flow` from `flow/config.mk`
and `flow/sequencer.sdc`. The tester clock is timed at 1 MHz, the top of the
100 kHz to 1 MHz range, with the tester's and the window comparator's ports
at 20 % of the period. Every delay is derated by 5 %. The flow repairs and
reports setup at the slow corner (ss, 100 C, 1.60 V) and hold at the fast
corner (ff, -40 C, 1.95 V), which enclose the sequencer's supply from VOUT
over 0 to 70 C. Synthesis reads the SystemVerilog with Yosys's read_slang.

The script prints the figures below from the flow's own reports. Violations
count the detailed router's DRC errors, its antenna violations and the
markers of the flow's KLayout DRC on the final GDS. The flow's LVS target
fails as installed, so the script does not run it. The figures come from
`signoff sim signoff/invarail.toml flow`.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Routing and DRC violations | 0 | 0 | met |
| Worst setup slack, slow corner, 5 % derate | at least 0 ns | 798.37 ns | met |
| Worst hold slack, fast corner, 5 % derate | at least 0 ns | 0.206 ns | met |

## Building and testing

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, xschem, Magic, KLayout,
Icarus Verilog, Verilator, OpenROAD-flow-scripts under `$FLOW_HOME` with its
Yosys and OpenROAD, Python 3 with numpy, matplotlib and pytest, and the
sign-off command `signoff`. The project does not contain or change `signoff`.
Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, builds the sequencer for d_cosim, compiles the model, draws the layouts and runs the whole-circuit function bench at tt |
| `make model` | Compiles `model/invarail.va` with OpenVAF into `build/model/invarail.osdi`, which every ngspice run of the sign-off loads |
| `make layout` | Runs each script in `layout/` in Magic and writes its GDS to `build/layout/` |
| `make layout-images` | Draws the layouts and renders each GDS with KLayout into `doc/` |
| `make test` | Runs the tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make datasheet` | Runs the datasheet's sweeps at the corners (`datasheet/sweep.sh`, outside CI) and draws the curves of `doc/datasheet.md` with `datasheet/plot.py` |
| `python3 flow/run_flow.py` | Takes the sequencer through the OpenROAD flow in `build/flow` and prints its violations and slack |
| `.ci/run` | Installs what the tests use and runs `make test`, also from an empty HOME |

While you work on one block, run one bench at one corner, for example
`signoff sim signoff/invarail.toml loop --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `schematic/` | xschem leaf cells |
| `netlist/` | Top cell `invarail`, which only wires the leaves |
| `bench/` | ngspice decks, one for each bench of the sign-off configurations, with the block benches in `bench/blocks/` |
| `layout/` | Magic Tcl scripts that draw the drawn cells with the kit's device generators, and the KLayout script for their pictures |
| `rtl/` | Sequencer, its d_cosim wrapper and its reset testbench |
| `flow/` | OpenROAD flow script for the sequencer, with its configuration, constraints and slack report hook |
| `datasheet/` | The datasheet's sweep decks and configuration, the measurements that read the tables ngspice writes with wrdata, and the plotting script |
| `tests/` | pytest tests, their cases and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the copy of the locked limits and the pending list |
| `doc/` | Design review table, design notes and layout pictures |
