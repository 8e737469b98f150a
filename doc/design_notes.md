# Invarail design notes

Each note below is a failure met while the first whole circuit was brought up
or a cell was drawn, with its cause and the fix now in the sources. Figures
come from `signoff sim signoff/invarail.toml BENCH --corner CORNER` on the
schematic netlists, or from `signoff run signoff/invarail.toml` where a note
says so. The layout notes come from `signoff run` on the configurations of
the overshoot network and the error amplifier, and from Magic's own DRC.

## Pass device width was ignored

The pass device first simulated as a single finger. A bare instance of the
kit's device takes its multiplier from `m`, and a `mult` parameter on its own
is dropped without a warning. The xschem symbol writes `m=mult`, so every
device is now placed from the symbol and the pass device is 3 mm wide.

## Folded cascode latched at start-up

With the tail boost larger than the boost into each fold sink, the folding
nodes were pulled to a rail and the amplifier stayed there. The tail and the
fold sinks now take equal boost currents from the BOOST mirror.

## Load-dependent offset from the boost

When only the fold sinks were boosted, the mirror's drain voltages moved apart
with load and the output moved by 18 mV from 0 to 20 mA. Boosting the tail by
the same amount brought the load regulation back to a few millivolts.

## Pass gate did not fall far enough

The first low-side path, a PMOS pair from the lower rail, could not pull G
below about 1.03 V at ss, and at tt the dropout was 596 mV. A current-mode
path with a 32 times PMOS mirror then took over from M14 as E neared its
floor, which brought the dropout to 106 mV at tt.

## Low-side path set G at nanoamperes

At ss_cold the no-load pass gate must sit near 1.40 V, only 0.70 V below VIN,
so E lies near 0.64 V. There the current-mode path still shared its reference
with ML2, and its mirrors ran at a few nanoamperes. The path, not M12, set G,
the buffer's gain from E to G read 75 dB, and its poles fell near the loop's
crossover. The loop was unstable at light load, VOUT idled 40 mV high, the
undershoot was 300 mV and the self-test failed.

The path is now a PMOS stage (ML5) with its gate on E and its source on a
follower (ML4) held one Vgs below a two-diode reference. Its current rises
smoothly as E falls and drives ML8 and the 60 times pull-down ML9. The buffer
peaking is under 0.1 dB at every corner. The reference needs about 2 V, so
the path weakens as VIN falls, and the dropout at ss_cold rose from 108 to
176 mV with G at 0.39 V and 20 mA in the pass device. At ss_cold and no load
the path still holds G at under a nanoampere in ML5, which leaves 5.5 degrees
of margin there. A narrower ML5 lifted that margin to 78 degrees but raised
the dropout to 308 mV and the overshoot to 71 mV, so it was not kept.

## Cascode stack too tall at 2.1 V

At ss_cold the two-Vgs cascode bias needed 2.03 V, so M5 sat in triode and Cc
loaded E directly. E slewed at about 20 mV/us and the undershoot stayed above
300 mV even with a working buffer. One weak diode (MB2, 0.42/20) now sets the
cascode gate and keeps M5 saturated.

## Capacitance on E slowed the wake-up

With 0.3 pF on E the three rising edges of the load step undershot by 96, 78
and 108 mV at tt. The edge after a release starts with E at its clamp, and the
extra 0.4 V of travel at the same slew cost the last 12 mV. E's capacitance
set that slew, and removing it brought the edges to under 50 mV. Without it
the inner loop through Cc peaked near 100 uA at ff_hot and the break at E
read -64 degrees, so 0.25 pF is back, with Cc raised to about 8 pF. The worst
undershoot is now 72 mV at tt, and the margin near 100 uA rose at every
corner.

## Light-load ratchet with a large Cc

With 0.3 pF on E, a Cc of 5 pF or more let the loop relax at light load
together with Cb, and VOUT climbed in steps. Cc was held at 4 pF until the
capacitance on E was cut, which moved the inner loop's crossover. The
quiescent bench, which fails on any drift of VOUT, passes with Cc at 8 pF.

## Bias cell starved after a wake

At ss_cold the 1 V fall of G on a 0 to 20 mA step coupled through Cb and the
filter resistor into NB. The bias cell then drifted toward its zero-current
state, the low-side reference collapsed with it, and VOUT sagged to 1.54 V
under load. M17 now has its own gate bias, a 25 nA mirror from VOUT with only
a gate on NB, so the kick lands on that diode and its 1 pF filter.

## Divider capacitors set the wrong ratio

The MIM capacitor on FB was made smaller than the one on SENSE to allow for
the amplifier's input, but that input adds only tens of femtofarads. The
capacitive ratio was 0.54, so during start-up the loop settled at 1.64 V until
the subthreshold diodes corrected it, which took 1.3 ms at ss_cold. Equal
capacitors bring the start-up to 893 us there.

## Offset of the amplifier

The mirror M7/M8 carries five times the input pair's current, so its
threshold mismatch set most of the output's spread (22 mV sigma at tt over 30
samples). At 4/4 the spread is 17 mV sigma. Widening the mirror at L = 2 kept
the gain but cut the margin between 100 uA and 1 mA to 9 to 16 degrees, so
the longer mirror was kept. Larger fold sinks and divider diodes changed the
spread by under 1 mV.

## AC benches found a false operating point

With an ideal current sink as the load, the operating point of the loop and
buffer benches at ss_cold and 1 mA settled with VOUT at -0.69 V, and no
crossover was found. Both benches now load the output with a resistor set for
each current at 1.8 V. The loop bench also wraps each phase into the range
from -360 to 0 degrees, so that a loop that starts inverted reads as unstable
instead of as a margin above 180 degrees.

## Benches ignored the corner's supply

The dropout and accuracy decks first set their supply to fixed values, so a
corner's supply never reached them. The dropout sweep now starts at the
corner's supply, and the accuracy deck runs the corner's supply and both ends
of the line.

## Third load edge was placed too early

The load step bench first searched for the moment when VOUT was 15 mV high
within 300 us of the second release. M17 and the divider drain 1 uF far more
slowly, so the search found the third edge itself. The bench now runs a
search of 200 ms, places the third edge at about 60 ms, and prints the
recovery to 10 mV (86 to 106 ms).

## Bias rails kicked by the buffer

The buffer's drains coupled into PB and NB of the bias cell through the large
gate of MLIMIT, and the undershoot and overshoot grew to 131 and 150 mV.
The bias cell now decouples PB to VIN and NB to ground with 2 pF each, and
MLIMIT is 10/1.

## Loop bench copies shared a supply

The SENSE and E copies of the loop first shared one 1 ohm supply, and each
copy's AC current then reached the other, which gave a false phase of -180
degrees. Each copy has its own supply and reference now.

## Pin map of the PMOS symbol

The first schematics placed the source of `pfet_g5v0d10v5` at the lower pin.
The symbol's source is at (20, -30) and its drain at (20, 30).

## Sizes kept twice

The first schematics were written by a script from device tables, so every
size lived in two places and the .sch was not the source. The script and the
tables are gone, and each size and its reason now live only in the .sch.

## Device generators misread micron units

With `units microns` set, the kit's MOS generator reported three contacts
narrower than 0.17 um, because the generators and the kit's via procedures
read their own box sizes in Magic's internal units. The layout script keeps
the internal units and writes every coordinate with an `um` suffix, and the
generated devices then extract with the schematic's sizes.

## Contacts crowded at the guard ring corners

With metal 1 on all four sides of a guard ring, the contact rows of two sides
met at each corner and Magic reported mcon spacing and metal 1 width errors
there. Only the bottom and top sides of each ring now carry contacts and
metal 1, and every wire that crosses a ring does so on metal 2.

## Thick-oxide marker too close at the NMOS ring

With 1.3 um between the NMOS row and its guard ring, the thick-oxide marker
around the devices and the one around the ring's taps stood less than 0.7 um
apart, and KLayout reported hvi.2a at both ends of the row. The ring is now
2 um clear of the row at each end.

## Pole at E did not follow the load

The crossover at SENSE rose with the pass device's gm, while the amplifier's
pole at E stayed near 2 to 3 kHz, because the boost from BOOST was only
1/28000 of the load. Margins fell to 31 to 44 degrees between 10 uA and
1 mA at tt, and to 38 degrees at ss_cold and 1 mA on the break at E. Three
direct attempts failed, each run as the loop bench rendered for the three
corners and simulated with ngspice outside sign-off.

1. A stronger boost into the tail and the folds (M16 as large as M15, so
   BOOST was 1/1000 of the load) cut the margin at tt to 7 degrees at 3 uA
   and below zero at 10 uA.
2. A boost into the folds alone gave erratic margins on the break at E and
   pulled VOUT down by up to 120 mV at 20 mA, from the mirror's Vds error
   at several microamperes.
3. A cascoded mirror removed that error but raised the gain, and the margin
   at tt and no load fell to 14 degrees.

The cause was the boost's own path. A change of BOOST moves both fold nodes,
and the mirror cancels it at low frequency. FOLD_E also carries Cc, so where
Cc's admittance competes with gm(M5) the two sides no longer cancel, and a
local loop from G through M16, BOOST and the folds to E forms, with a gain of
about (fold boost / I(M5)) x (Cc / C_E). With M16 cut to L=20, which removes
the boost, the margins from 10 uA to 100 uA rose from 41 to 48 degrees to 65
to 73 degrees at tt and ss_cold, while the break at E fell to 33 to 45 degrees
at 5 and 20 mA, where the inner loop needs gm(M5) near 40 uS.

The fix keeps the boost at DC and removes its path at the loop's
frequencies. CB (10 pF) on the diode MD makes a pole that follows the load.
MS1 and MS2 put 24 times BOOST into each fold, for gm(M5) of 20 to 45 uS at
5 and 20 mA, and MS3 puts 12 times BOOST into the tail, so the fold-to-tail
ratio stays near its idle value and the load regulation stays under 10 mV at
tt. Cc rose to 16 pF, which keeps the loop in the Miller regime from 30 uA,
and CE to 0.65 pF, which holds the inner loop below the gate pole at ss_cold
between 1 and 5 mA. With CE at 0.4 pF the extracted cell left 43.1 degrees on
the break at E at ss_cold and 2 mA (0.94 pF of extracted wiring sits on
FOLD_E), and 0.65 pF brought it to 47.9 degrees.

The table gives the worst points at ss_cold, first circuit against this one.
The crossovers and margins come from the loop bench (before, rendered and run
with ngspice outside sign-off; after, the CI run with the drawn amplifier).
The currents, gm(M5), the amplifier's gain from FB to E with the loop open at
E, and the poles at E and G (the -3 dB points of those gains) come from
`signoff sim bench/design.toml poles --corner ss_cold` on the schematic, with
CE at 0.4 pF. gm(M5)/Cc takes Cc as 8.5 and 16.6 pF.

| Load | Crossover at SENSE, before / after | Margin, before / after | I(M5) | gm(M5)/Cc | Amplifier gain | Pole at E | Pole at G |
|---|---|---|---|---|---|---|---|
| 10 uA | 1.9 / 0.72 kHz | 33 / 63 deg | 123 / 185 nA | 48 / 37 kHz | 44.5 / 33.7 dB | 1.4 / 8.6 kHz | 10 / 10 kHz |
| 100 uA | 4.3 / 2.2 kHz | 29 / 54 deg | 137 / 298 nA | 53 / 59 kHz | 46.6 / 37.8 dB | 1.7 / 1.7 kHz | 62 / 62 kHz |
| 1 mA | 15 / 12.5 kHz | 39 / 54 deg | 216 / 949 nA | 84 / 174 kHz | 51.3 / 41.8 dB | 2.9 / 151 kHz | 322 / 321 kHz |
| 2 mA | not run / 21 kHz | not run / 50 deg | | | | | |
| 20 mA | 59 / 55 kHz | 74 / 66 deg | 480 / 2640 nA | 180 / 373 kHz | 42.0 / 26.0 dB | 11 / 1420 kHz | 1009 / 1011 kHz |

The margin is the lower of the two breaks. The lowest margin of the CI run, 47.9 degrees, lies at 5 mA on the break at
E. With CE at 0.4 pF it was 43.1 degrees at 2 mA.

## Offset of the folded cascode

Sample 13 at ss_cold sat 61 mV high at FB. The fold sinks M3/M4 (W=3 L=4)
carried four times the input pair's current in weak inversion, so their
mismatch reached the input multiplied by gm3/gm1. They are now W=12 L=16, and
the mirror M7/M8 is W=24 L=8, which also halves the mirror's Vds error under
boost. Over 30 samples `signoff sim signoff/invarail.toml accuracy` with the
DC sweep of that time gave 1.767 to 1.833 V at tt (sigma 11.9 mV, against
17 mV before) and 1.757 to 1.842 V at ss_cold, on the schematic.

## Accuracy sweep lands on false states at ff_hot and 2.1 V

At ff, 70 C and 2.1 V, the operating point of about a third of the mismatch
samples fails by Newton, gmin and source stepping at one or two loads, and
ngspice's 10 us transient fallback leaves VOUT up to 290 mV high, on a state
that only M17 would discharge from 1 uF. Three attempts did not remove it.

1. A DC sweep of a current sink with itl2 raised from 50 to 200 still gave
   false points. With itl2 at 1000 sample 12 came out right, but at two
   minutes a sample.
2. Resistor loads with a fresh operating point at each, and then with each
   point started from the one before, gave the same false points.
3. A fallback transient of 5 ms instead of 10 us started from the full
   supply and landed on the start-up overshoot near 2.08 V.

A start-up transient of sample 12 at ff, 70 C and 2.1 V with the start-up
bench settles at 1.825 V, so the state is the simulator's and not the
circuit's. The accuracy row stays open at ff_hot until the bench finds the
settled state there.

With the drawn amplifier, samples 1 and 10 of the sign-off run read 2.068
and 2.095 V at 2.1 V. Sample 10 was rerun from its sign-off folder. The high
points are snapshots of ngspice's 10 us transient fallback, not operating
points. At 1.8 Mohm the pass gate sits at 1.50 V while MUP and M15 push
125 nA into it and M14 and ML9 take about 1 nA out, so the gate is still
charging. Dynamic and true gmin stepping both stall near 3e-8 S. A transient
of the same sample with a 1 us supply edge, no load and 1 uF on VOUT reads
1.8165 V at 0.5 ms, falling to 1.8159 V at 3 ms, toward the 1.799 V that an
operating point finds when it converges. Three more attempts left the row
open.

4. Node sets at VOUT, FB, G and E near their settled values removed the
   false point at no load, but moved it to 1 uA and 3 uA.
5. Raising itl1 to 1000, relaxing reltol to 1e-3, and shunting every node
   with 10 to 1000 Gohm each moved the false points among the three
   lightest loads without removing them.
6. A DC sweep of the supply from 5 V down to 2.1 V at each load, and a
   transient fallback of 3 ms (optran), both still ended on a false point,
   and the sweep took two minutes a sample.

With the buffer simulated from its extraction as well, every operating point
of the accuracy bench converged in the sign-off run, with no transient
fallback in any of its 90 runs, and the row is met at every corner (1.7425 to
1.8455 V over 30 samples). The bench is unchanged, so the convergence is a
property of the extracted netlist and not a fix. If a change brings the
fallback back, its log shows "Transient op started" before the high point.
The third round of the gate drive brought it back at ff_hot and 2.1 V, and
the bench now steps the load through one transient instead (see "DC sweeps
landed on false states" under the third round).

## Dropout lost to the boosted cascode

With up to 4 uA in M5 under boost, M5's Vdsat raises the floor of E, the
low-side path cannot take G below 0.53 V, and the dropout at ss_cold rose
from 176 to 241 mV. At ss, 0 C and 5 V, a crossing run outside CI, it is
251 mV, just over the limit. Widening M5/M6 from 4 to 8 um gave 222 mV at
ss_cold and 226 mV at that crossing on the schematic, and 16 um gave 210 mV
but cost 7 degrees on the break at E at ss_cold and 5 mA. The drawn cell
kept 4 um until the third round of the gate drive, which widened M5 and M6
to 6 um.

## Crossings of the ranges

Each block's shortest bench and the whole-regulator benches were run once at
the crossings of the specification's ranges, with the error amplifier,
buffer and overshoot network simulated from their extraction. The command is
`signoff sim bench/design.toml BENCH --corner CROSSING`. The four crossings
are ss, 0 C, 5 V with high passives (ss_cold_high), ff, 70 C, 2.1 V with low
passives (ff_hot_low), ss, 0 C, 2.1 V with low passives (ss_passives_low)
and ff, 70 C, 5 V with high passives (ff_passives_high). The buffer and the
load step were also run at 2.1 V and 70 C at tt (tt_hot_low) and at ss with
high passives (ss_hot_low), where the low-side path holds G at 20 mA. The
loop at the ten crossings of 2.1 and 5.0 V with 0 and 70 C runs in CI
through `signoff/loop_crossings.toml`, and the README gives its figures.

The benches whose figures CLS can move were run on the design of e2702dc.

| Block | Bench and figure | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | tt_hot_low | ss_hot_low |
|---|---|---|---|---|---|---|---|---|
| Loop | loop, lowest phase margin | at least 45 deg | 48.6 deg | 50.1 deg | 56.9 deg | 51.0 deg | 52.2 deg | 54.1 deg |
| Buffer | buffer, largest peaking | at most 3 dB | 0.09 dB | 0.57 dB | 0.48 dB | 0.06 dB | 0.89 dB | 1.14 dB |
| Whole regulator | startup, settling | at most 1000 us | 446 us | 829 us | 910 us | 352 us | not run | not run |
| Whole regulator | startup, peak supply current | none | 102.6 mA | 17.1 mA | 30.1 mA | 47.8 mA | not run | not run |
| Whole regulator | load_step, undershoot over three edges | at most 100 mV | 72.9 mV | 70.5 mV | 46.7 mV | 92.3 mV | 69.5 mV | 67.0 mV |
| Whole regulator | load_step, overshoot | at most 60 mV | 14.8 mV | 13.5 mV | 14.9 mV | 17.1 mV | 14.6 mV | 15.9 mV |
| Whole regulator | load_step, first edge settling and second dip | targets only | 47.4 us, 41.9 mV | 27.3 us, 45.7 mV | 27.0 us, 24.1 mV | 44.3 us, 45.9 mV | 32.6 us, 42.8 mV | 38.7 us, 39.3 mV |
| Whole regulator | psrr at 10 kHz, stretch | at least 40 dB | 33.4 dB | 46.0 dB | 29.6 dB | 46.0 dB | not run | not run |
| Whole regulator | function, regulation and self-test | at most 4 %, 1 | 1.37 %, 1 | 0.32 %, 1 | 0.66 %, 1 | 0.73 %, 1 | not run | not run |

The loop figures at ss_cold_high, ff_hot_low, tt_hot_low and ss_hot_low come
from the run of `signoff/loop_crossings.toml`, and the two others from
`bench/design.toml`. The benches below were not run again after CLS was
added, because CLS carries no current and moves no operating point, and
their figures come from the design of 882c7cf. The extraction with CLS has one more device, so a new
mismatch run would draw other samples than the accuracy figures below.

| Block | Bench and figure | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| Pass device and buffer | dropout at 20 mA, nominal at 3.3 V | at most 250 mV | 223.1 mV | 98.0 mV | 224.6 mV | 98.7 mV |
| Bias | bias, start | none | 47 us | 74 us | 85 us | 42 us |
| Test load | test_load, load with bleed | none | 8.95 mA | 11.25 mA | 11.73 mA | 8.59 mA |
| Overshoot network | discharge, M17 standing and peak | 100 to 250 nA, at least 1.5 uA | 192 nA, 3.68 uA | 116 nA, 2.05 uA | 192 nA, 3.40 uA | 116 nA, 2.22 uA |
| Window comparator | window, half-width | 30 to 70 mV | 51.0 to 53.6 mV | 50.7 to 50.9 mV | 50.4 to 51.0 mV | 50.8 to 50.9 mV |
| Whole regulator | quiescent, ground current at no load | at most 2 uA (at tt) | 0.908 uA | 1.052 uA | 1.170 uA | 0.850 uA |
| Whole regulator | accuracy, 30 samples, lowest and highest VOUT | 1.728 to 1.872 V | 1.765 to 1.817 V | 1.774 to 1.822 V | 1.766 to 1.818 V | 1.770 to 1.822 V |

Every crossing meets every limit. The dropout stays above the project's
target of 200 mV at both slow crossings, with G at 0.50 V at the dropout
point, and the undershoot at ff_passives_high stays above the target of
80 mV. The supply rejection misses its stretch target at both slow
crossings, as it does at ss_cold. At ss_cold_high the supply peaks at
103 mA while the 1 uF output charges from a 5 V ramp, since nothing limits
the inrush yet.

The earlier crossings runs, on the circuits of 878b0ae and before, read a
dropout of 253.4 and 256.8 mV at the two slow crossings and an undershoot of
110.5 mV at ff_passives_high. The next note keeps the analysis of that
undershoot.

## Undershoot at fast transistors with high resistors

At ff, 70 C and 5 V the undershoot of the first 0 to 20 mA edge is 94.9 mV
with low passives (ff_hot) and 110.5 mV with high passives
(ff_passives_high). The cause was found with ngspice runs of that first edge
alone, taken from the load step deck rendered at ff_passives_high on the
circuit of 878b0ae, with the
passives' corners set apart and single devices scaled in the extracted
netlist.

| Run | Undershoot |
|---|---|
| Low resistors, low capacitors | 95.3 mV |
| Low resistors, high capacitors | 98.9 mV |
| High resistors, low capacitors | 106.7 mV |
| High resistors, high capacitors | 110.9 mV |
| Low resistors and capacitors, bias string 1.336 times longer | 106.7 mV |
| High resistors, low capacitors, bias string 1.336 times shorter | 95.3 mV |
| High resistors, low capacitors, amplifier's PB and NB devices 1.336 times wider | 98.8 mV |
| High resistors, low capacitors, buffer's MUP 1.336 times wider | 106.2 mV |

The sheet resistance of `res_high_po` is 1.336 times higher at the high
corner than at the low one, so the bias current falls by the same factor,
and with it the error amplifier's standing currents. These set how fast E
follows the edge, and they cost about 11 mV. The capacitors add about 4 mV.
The buffer's idle pull-up plays no part. A higher bias current for every
block is no fix, because M17's standing current already reaches 192 nA at
ss_cold against its limit of 250 nA, and the ground current would rise by
the same factor. The amplifier's own currents could be raised in its
schematic and layout, at a cost in ground current and offset. That was not
tried. After the third round of the gate drive the undershoot at that
crossing is within its limit (crossings table above), and the case left the
pending list.

## Dropout measured from the corner's supply

The dropout bench took its nominal output at the corner's own supply, where
the plan defines it at 3.3 V. At ss_cold that supply is 2.1 V, where VOUT
already sits 6 mV lower than at 3.3 V, so the 1 % limit fell with it and the
dropout read 244.7 mV. The datasheet's dropout sweep, which starts at 3.3 V,
found 253.4 mV for the same corner. The bench now sweeps down from 3.3 V at
every corner, and the row missed at ss_cold by 3.4 mV until the third round
of the gate drive. The cause was the gate
floor of the buffer at ss, 0 C (see the crossings above and the buffer's own
row). The attempts on it before that round were M5 and M6 widened to 8 um (222 mV with the
old nominal, schematic amplifier, but 7 degrees off the break at E), ML9
doubled (31 degrees at ss_cold between 1 and 10 mA) and the low-side
candidates of the second round, none of which moved the dropout.

A wider pass device was tried last, on the circuit of 878b0ae with only
the pass device's multiplier changed and the drawn cells extracted. The
figures come from `signoff sim signoff/invarail.toml BENCH --corner CORNER`,
except the undershoot and start-up of the first row, which come from the CI
run of 67c9a75.

| Pass device | Dropout at ss_cold | G there | Lowest margin at ss_cold | Undershoot tt, ff_hot | Start-up ss_cold |
|---|---|---|---|---|---|
| 3.0 mm, as built | 253.4 mV | 0.548 V | 46.6 deg | 94.4, 94.9 mV | 963 us |
| 3.3 mm | 244.9 mV | 0.564 V | 44.95 deg | not run | not run |
| 3.5 mm | 239.9 mV | 0.573 V | 43.9 deg | 93.0, 94.0 mV | 974 us |

Each lowest margin is on the break at E at 5 mA, where the larger gm and
gate capacitance of the pass device slow the inner loop through Cc. The
3.3 mm device meets the dropout by 5 mV but misses the phase margin row at
44.95 degrees, so the pass device stays at 3 mm.

## Third load edge never placed at ff_hot

With the smaller overshoot of the new loop, VOUT at ff_hot never rose 15 mV
above its settled no-load value after the second release, and the search
for the third edge failed. The bench now places the third edge at half the
overshoot when that happens, and says so in its log.

## Low-side path still holds G at ss_cold and light load

At ss_cold with no load the low-side path sets G, because LOW_SOURCE sits at
the no-load G (1.39 V) and ML5 is about 80 times stronger than M12, which
carries picoamperes. With the first amplifier this left 5.5 degrees at no
load. With the amplifier above, the buffer still works through ML5 there
(M12 near 10 pA, buffer gain from E to G 29 dB at no load in the pole probe),
but the loop has 56 degrees at no load and 61 degrees or more up to 10 uA at
ss_cold, because the crossover now lies far below the buffer's pole.

A buffer with a lower threshold for the path (ML2 4/1, ML3 10/0.75), a load
sense into the lower reference diode (ML6), a wake mirror from M12's drain
into LOW_BIAS (ML7, ML10, ML11), and M12 and M14 doubled, gave M12 1.9 nA and
a buffer gain of 0.3 dB at no load at ss_cold, with the first amplifier. With
the amplifier above, the loop bench at ss_cold read 89 degrees at no load but
37 degrees at 30 uA and 30 to 34 degrees on the break at E from 1 to 10 mA,
because E then sits near 0.4 V, where the output cascode runs out of
headroom. That buffer was not kept. The finding stays open in the pending
list until both cells are taken together.
## Low-side path, second round

The path's threshold at ss_cold comes from the supply, not from the
reference stack. The stack needs more than 2.1 V at 50 nA, so ML1 leaves
LOW_BIAS 70 mV below VIN, and ML4 carries only the 0.6 nA that ML5 draws, so
LOW_SOURCE floats up to the no-load G. ML5 and M12 then see the same gate
drive, and ML5 is 78 times stronger at equal drive. The table gives the
operating points at ss_cold with the drawn amplifier, with currents in nA.

| Load | G | E | LOW_SOURCE | M12 | ML5 | ML9 | M15 |
|---|---|---|---|---|---|---|---|
| 0 | 1.401 V | 0.775 V | 1.394 V | 0.009 | 0.61 | 40 | 0.49 |
| 1 uA | 1.325 V | 0.769 V | 1.391 V | 0.002 | 0.65 | 42 | 3.1 |
| 30 uA | 1.182 V | 0.691 V | 1.356 V | 0.000 | 1.7 | 119 | 79 |
| 1 mA | 1.003 V | 0.474 V | 1.258 V | 0.001 | 26 | 2020 | 1980 |
| 20 mA | 0.630 V | 0.252 V | 1.157 V | 0.000 | 335 | 28200 | 28100 |

Above about 1 mA the path must keep its threshold, because the inner loop at
1 to 5 mA and the dropout depend on it. Four candidates lowered the threshold
only while E is high. Each made M12 twelve fingers of 0.5 um and added two
switches with their gates on E, one passing an NB sink on LOW_SOURCE and one
stealing part of ML1's current from LOW_BIAS. The figures come from
`signoff sim signoff/invarail.toml BENCH --corner CORNER` with the amplifier
and the overshoot network extracted and the buffer on its schematic.

| Candidate | Change | Lowest margin tt, ss_cold, ff_hot | Undershoot ff_hot | M12 against ML5 at 1 uA | Result |
|---|---|---|---|---|---|
| Before | none | 51.6, 47.9, 51.8 deg | 93.1 mV | 0.002 against 0.65 nA | |
| 1 | switches 20/0.5, sink 20 nA, steal 35 nA | 51.2, 47.4, 53.1 deg | 101.1 mV | 0.83 against 0.53 nA | undershoot missed |
| 2 | 1 with a 4 nA sink on BOOST_LIMIT | 51.4, 47.0, 53.4 deg | not run | 0.83 against 0.53 nA | start-up at ss_cold 974 us |
| 3 | 1 with an E-gated sink on BOOST_LIMIT | 51.8, 47.4, 52.7 deg | not run | 0.83 against 0.53 nA | 46.1 deg at ff_hot and 3 mA |
| 4 | narrow switches, sink 10 nA, steal 40 nA | 51.4, 47.0, 52.8 deg | 98.0 mV | 0.77 against 0.54 nA | best, not kept |

Candidate 4 met every row, but it was not kept. The path still supplies 35
of the 42 nA that pull G down at 1 uA, and ML5 overtakes M12 between 1 and
2 uA, so the path is weaker at light load but not off. The undershoot at
ff_hot rose from 93.1 to 98.0 mV on the schematic buffer, 2 mV from the
limit before the layout's wiring is added. Between 3 and 30 uA at ss_cold the
phase of the loop broken at SENSE passes below -180 degrees at low frequency
(-222 degrees at 1 Hz and 3 uA) and comes back to 62 degrees at the
crossover, through the boost's path from M16 into the folds, so the loop
became conditionally stable there. The buffer keeps its first low-side path,
and the finding stays in the pending list.

## Gate drive, third round

The third round reworked the buffer and the amplifier's output stage
together, as the page "Invarail pass gate drive" describes. The trials below
ran the project's bench decks in ngspice with the corner's kit header as
`signoff sim` renders it and trial netlists of the buffer and the amplifier
in place of the drawn cells. Those trial netlists and runs are not in the
repository, so their figures are design figures, not sign-off figures.

### Operating points before and after

The tables give G, E and the currents that pull on G at ss_cold (ss, 0 C,
2.1 V, high passives), from `signoff sim bench/design.toml operating_point
--corner ss_cold --schematic`. The bench steps the load through one
transient and reads each level after 8 ms. The follower's current is M12's
plus its shunt M14's, and the share is its part of the pull-down on G
against the low-side path ML9. The circuit before is that of b8160be, with
the same bench copied into a scratch checkout of it, and the circuit after
is the design of 882c7cf.

| Before | G | E | M12 | M14 | ML9 | M15 | Follower share |
|---|---|---|---|---|---|---|---|
| 0 | 1.401 V | 0.794 V | 0.006 nA | 0.071 nA | 40.1 nA | 0.91 nA | 0.19 % |
| 1 uA | 1.325 V | 0.784 V | 0.001 nA | 0.021 nA | 45.1 nA | 5.7 nA | 0.05 % |
| 30 uA | 1.181 V | 0.679 V | 0.000 nA | 0.012 nA | 177 nA | 137 nA | 0.007 % |
| 1 mA | 1.003 V | 0.462 V | 0.001 nA | 0.016 nA | 2.87 uA | 2.83 uA | 0.0006 % |
| 20 mA | 0.627 V | 0.256 V | 0.000 nA | 0.003 nA | 31.2 uA | 31.2 uA | 0 % |

| After | G | E | M12 | M14 | ML9 | M15 | Follower share |
|---|---|---|---|---|---|---|---|
| 0 | 1.401 V | 0.650 V | 1.40 nA | 14.1 nA | 24.7 nA | 0.91 nA | 38.5 % |
| 1 uA | 1.325 V | 0.628 V | 0.38 nA | 3.80 nA | 40.9 nA | 5.7 nA | 9.3 % |
| 30 uA | 1.181 V | 0.564 V | 0.05 nA | 0.54 nA | 176 nA | 137 nA | 0.34 % |
| 1 mA | 1.003 V | 0.426 V | 0.02 nA | 0.19 nA | 2.66 uA | 2.62 uA | 0.008 % |
| 20 mA | 0.625 V | 0.251 V | 0.000 nA | 0.006 nA | 22.7 uA | 22.7 uA | 0 % |

Before the rework the low-side path set G at every load at ss_cold. After
it, the follower carries 38.5 % of the pull-down at no load and 9.3 % at 1 uA,
and the path sets G from a few microamperes up. At 20 mA M15 carries
22.7 uA instead of 31.2 uA, because MX holds its drain near the pass
device's, and E sits 5 mV lower. At tt and ff_hot the follower carries more
than 97 % of the pull-down at every load, before as after. At ff, 70 C and
2.1 V with low passives (ff_hot_low, same bench) it carries 98.5 % at no
load and 94 % at 1 uA, but only 35 % at 30 uA and 1.2 % at 1 mA, where E
sits near 0.74 V and ML5 already conducts from LOW_SOURCE at about 1.1 V.
So the follower sets G at light load at tt and ff_hot, up to about 1 uA at
ff_hot_low, and only in part at ss_cold. From 30 uA at ff_hot_low the path
takes G where the follower could still hold it, which the plan does not
intend. Both cases stay in the pending list as `buffer_low_side_path`.

### LOW_SOURCE drooped with the path's current

With ML4 alone holding LOW_SOURCE, the node fell as ML5's current rose,
which degenerated ML5 just where the dropout needs it. A trial with
LOW_SOURCE held by an ideal source at 1.16 V gave a gate floor of 0.16 V, a
dropout of 223 mV and 51 degrees at ss_cold, with the follower carrying 11 %,
43 % and 96 % of G's pull-down at 0, 1 uA and 30 uA. Stiffness of LOW_SOURCE
was the lever. ML4 is now 200/0.5 and MLS keeps 25 nA in it at every load,
so its source-gate voltage stays on the slope of its subthreshold region.

### Regulated LOW_SOURCE ran out of headroom or convergence

Four regulated versions of LOW_SOURCE were tried: a PMOS mirror that
regulated ML4's current, a small transconductance amplifier, a copy of the
path's current fed forward into ML4, and a flipped voltage follower. Two
needed more than 2.1 V at ss, 0 C. A stack of two NMOS diodes with an NMOS
follower ran out of headroom between 1.93 and 2.03 V, since the follower's
body effect adds 0.2 to 0.3 V. The other two met 2.1 V, but ngspice failed
to converge on them in the loop bench, with 21 stepping failures, and in the
old dropout sweep, with 129 points that fell back to a transient operating
point. None was kept.

### LOW_SOURCE from VOUT latched

Feeding LOW_SOURCE from VOUT instead of VIN made the path's reference sag
with the output. At 5 mA the regulator latched low, because a falling VOUT
weakened the pull-down that was to restore it. VIN stays the source.

### Degeneration on M15 raised the buffer's gain

A resistor in M15's source, meant to keep its copy of the load honest at low
G, raised the buffer's gain from E to G, and the loop at ss_cold fell to 18
degrees. M15 at 1/2000 and 1/3000 of the pass device instead of 1/1000 took
the follower's current away at heavy load, and the margin collapsed too. MX,
a PMOS with its gate on ground in M15's drain, now holds M15 in the triode
region with the pass device once G falls below a threshold. At 20 mA, 2.1 V
and ss, 0 C, M15 carries 22.7 uA instead of 31.2 uA (operating points
above). A narrower MX, 0.42 to
0.8 um wide, lowered the gate floor further but cost margin, so MX is 1/0.5.

### A longer low-side mirror slowed LOW_GATE

A 1:240 and a 1:480 mirror from ML8 to ML9 reached well at ss_cold, but
LOW_GATE's pole fell with ML8's smaller current, and at ff, 70 C, 2.1 V with
low passives the loop read 26 to 38 degrees. A standing sink on LOW_GATE to
speed it up raised the buffer's gain about ten times and made the loop
unstable. The mirror is 1:120 with ML8 0.5/1 and ML9 30/0.5, short for a
fast LOW_GATE.

### Length of the follower

M12 at L = 0.5 um gave the follower the most share at ss_cold, but at ff,
70 C and 5 V its drain-induced barrier lowering raised the no-load E into the
clamp, the buffer's gain collapsed there, VOUT idled at 1.829 V and the load
step bench could not place its third edge. At L = 1 um the follower's share
at ss_cold and no load fell to 15 %. M12 is 20/0.7 with two fingers, and the
clamp diodes MK1 and MK2 are 16 um wide so that E can rise to 4.3 V at no
load at ff, 70 C and 5 V. VOUT idled at 1.8077 V there, 7.7 mV high, and
at 1.8049 V once MK3 was halved (schematic operating points), well inside
the accuracy row.

### Second dip after the first edge

The first 0 to 20 mA edge now settles within 1 % in 33 to 40 us at the
corners, but VOUT dips a second time by 25 to 41 mV below its final value
(sign-off run of 882c7cf), against the project's target of 5 mV. The dip comes from the boost. While BOOST charges
CB over about 40 us, the rising fold currents pull FOLD_E down by about
0.1 V, and the current this draws through Cc acts as an offset of about
20 mV at FB until BOOST has settled. A smaller CB removed the dip but cut the
margin of the boost's own loop. A faster tail boost and a cascode bias that
tracked FOLD_E (MS6) both made the dip deeper. The dip stays, and the README
lists it against its target.

### Input offset of the drawn amplifier

With the amplifier drawn again, one of the 30 extracted mismatch samples of
`signoff/error_amp.toml` read -38.7 mV against the `input_offset` row's
36 mV. The schematic gave -15.0 mV without mismatch and a spread of 8.5 mV
over 30 samples, as before the rework, so the new extraction had only drawn
a different set of samples. The spread comes from the fold sinks M3 and M4
and the mirror M7 and M8, because the folds carried 7.5 times the current of
each input device (183 nA against 24 nA at tt), and from the finite gain,
since E's natural rest lies near the mirror's diode voltage, about 0.9 V
above the middle of its swing where the row is read. Scaled copies of the
mismatch decks, 30 samples at tt on the schematic, gave these figures.

| Change | Mean | Spread | Worst | Cost |
|---|---|---|---|---|
| None | -13.3 mV | 8.5 mV | -34.5 mV | |
| M1, M2 with 16 times the area | -13.9 mV | 8.6 mV | -34.1 mV | none seen |
| M3, M4 at 15/20 | -13.5 mV | 7.9 mV | -32.6 mV | none seen |
| M7, M8 at 24/16 | -10.3 mV | 7.3 mV | -29.3 mV | 30.6 deg at ff_hot_low |
| M3, M4 at 15/20 and M7, M8 at 48/16 | -13.7 mV | 6.4 mV | -31.3 mV | 17.3 deg at ff_hot_low |
| Tail MT of two PB units, 100 nA | -5.9 mV | 4.8 mV | -17.6 mV | 46.5 deg at ff_hot |
| Tail MT of two PB fingers at L = 5 um, about 75 nA | -8.2 mV | 5.8 mV | -22.8 mV | none seen |

The mirror's pole cannot take more gate area. A larger tail raises the
input devices' transconductance and lowers the fold currents' share at the
input, and the fold sinks keep their current, so the supply current is
unchanged. A doubled tail raised the gain at tt from 35.7 dB to about 43 dB,
and the lowest margin at ff_hot fell from 53.5 to about 47 degrees on the
schematic, at 30 to 100 uA, as the review of the plan predicted for a higher
gain. A tail of about 75 nA, two fingers at L = 5 um, kept 52.5 degrees at
ff_hot with the extracted buffer. A single finger of W = 1.5 or 2 um gives
no more current than W = 1 um in the kit's model, so the extra current
comes from a second finger. MT is now two fingers at L = 5 um, and
`signoff/error_amp.toml` reads -21.5 to 1.8 mV over its 30 extracted
samples on the design of 882c7cf.

### Margin of the loop under mismatch at ss_cold

The review of this round asked for the loop under mismatch. Ten fixed-seed
samples of `signoff sim bench/design.toml loop --corner ss_cold --schematic
--samples 10` gave lowest margins of 12.6, 33.2 and -34.7 degrees in
samples 8, 9 and 10, all on the break at SENSE between 3 and 100 uA, while
the break at E kept 70 degrees or more. The circuit of b8160be gave 16.3,
26.2 and 18.8 degrees for the same samples, so the fault predates this
round. Only a path that the break at E opens can do this, and that is the
boost, from M16 through BOOST into the fold sinks MS1 and MS2. Their
mismatch turns the load-proportional boost into a differential current into
E, a second feedback path from G to E whose sign depends on the sample.
Scaled copies of sample 10 confirmed it. MS1, MS2, MS3 and MD with 16 times
the area gave 42 degrees, the input pair, the fold sinks or the low-side
mirror scaled alike did not help, and a larger ML8 and ML9 made the nominal
loop worse.

| Sample at ss_cold | Before the rework | This round, one tail unit | Two tail units | Two tail units, boost mirror with 4 times the area |
|---|---|---|---|---|
| 8 | 16.3 deg | 12.6 deg | 51 deg | not run |
| 9 | 26.2 deg | 33.2 deg | 47 deg | 45 deg |
| 10 | 18.8 deg | -34.7 deg | 23 deg | 46 deg |

The doubled tail divides the boost's differential current by twice the
transconductance and lifts samples 8 and 9 above 45 degrees. A boost mirror
with four times the area lifted sample 10 to 46 degrees, but cost 1.3 to
2.6 degrees of the nominal margin at every corner, down to 45.5 degrees at
ff_hot_low on the schematic, so it was not taken.

The drawn design of 882c7cf, with the 75 nA tail and CD, was run the same
way from its extraction (`signoff sim bench/design.toml loop --corner
ss_cold --samples 10`). The extracted netlist has more devices, so its
samples are other draws than the schematic's. Eight of the ten samples keep
45 degrees or more, and samples 3 and 8 read 42.2 and 43.8 degrees, on the
break at SENSE at 100 uA and on the break at E at 1 to 2 mA.

The design of e2702dc adds CLS, one more device, so the same command draws
other samples again. Nine of the ten keep 45 degrees or more. Sample 9 falls
below 45 degrees on the break at SENSE from 10 to 100 uA, to 27.1 degrees at
100 uA, the signature of the boost mirror above. The same ten draws were
run with CLS's top plate tied to GND instead of LOW_SOURCE, which keeps the
draws. Sample 9 then
reads 27.1 degrees as well, and CLS raises the lowest margin from 1 to
20 mA in every sample, by 5.3 degrees in sample 10 (44.5 to 49.8 degrees)
and 7.3 degrees in sample 8. The case stays in the pending list as
`loop_mismatch`.

### Extracted wiring took 14 degrees at 20 mA

The first extraction of both redrawn cells read 41.4 degrees at tt and
20 mA on the break at E, against 55 degrees on the schematic, and the
phase margin row failed. The runs below took the extracted netlists out of
`signoff sim signoff/invarail.toml loop` and ran them in ngspice with one
cell on its schematic, or with groups of wiring capacitors removed.

| Buffer | Amplifier | Lowest margin at tt |
|---|---|---|
| Extracted, first drawing | Schematic, 100 nA tail | 41.5 deg |
| Extracted, without wiring capacitors | Schematic, 100 nA tail | 55.0 deg |
| Extracted, without the 8.7 fF from G to X | Schematic, 100 nA tail | 54.3 deg |
| Extracted, 25 fF more on X | Schematic, 100 nA tail | 54.3 deg |
| Extracted, with MCX | Extracted, first channel order | 41.3 deg |
| Schematic, with MCX | Extracted, first channel order, without the wiring capacitors on CASCODE | 53.8 deg |
| Extracted, with MCX | Extracted, channels reordered | 46.5 deg |
| Extracted, with MCX | Extracted, channels reordered, with CD | 52.1 deg |
| Extracted, MCX taken out | Extracted, channels reordered, with CD | 52.2 deg |
| Extracted, MCX taken out | Schematic, 75 nA tail, with CD | 55.9 deg |

Two couplings were at work. In the buffer, M12's own source and drain
strips put 8.7 fF from G onto X, and the 8 times mirror M14 returns what
reaches X to G. MCX, a 8/4 NMOS gate on X, holds X down against it. In the
amplifier, E and MIRROR ran beside CASCODE, which the 50 nA diode MB2 holds
at high impedance, so E moved the gates of M5 and M6 through 6 fF and
13 fF. The channels now keep E last beside GND and both nets off CASCODE,
which left 2.9 fF and 2.8 fF. With the channels reordered, the lowest
margin was 46.5 degrees at tt and ff_hot in the sign-off run of fb61ba7,
and the crossings read 42.3 degrees at ss, 0 C, 5 V with high passives.
A 1 pF gate capacitor on CASCODE then gave 52.5 degrees at tt and 50.6
degrees at ff_hot, but 41.0 degrees at ff, 70 C, 2.1 V with low passives,
against 44.6 degrees without it. An ideal 0.3 pF gave 52.4, 51.2, 49.2 and
44.9 degrees at tt, ff_hot, ss, 0 C, 5 V with high passives and ff, 70 C,
2.1 V with low passives. CD, a 0.3 pF MIM capacitor from CASCODE to GND
beside CE, is now drawn, and `signoff sim` of the extracted loop reads 52.1,
51.8 and 50.6 degrees at tt, ss_cold and ff_hot.

MCX was added while the amplifier still had the 100 nA tail. With the 75 nA
tail and CD of 882c7cf, taking MCX out of the extracted buffer moves the
lowest margin by under 0.2 degrees at tt, ss_cold, ff_hot and ff, 70 C,
2.1 V with low passives, so it no longer buys anything measurable. It stays
drawn until the buffer is next changed, since taking it out means another
layout and sign-off of every figure quoted here for a few tens of square
microns.

### DC sweeps landed on false states

The dropout bench's DC sweep of the supply, and the accuracy bench's
operating points, each restart from gmin stepping when a step fails, and
then fall back to a transient operating point. With the new drive single
points landed on false states, such as 2.05 V at ff_hot, 2.1 V, and the old
design already had about 250 stepping failures at ff_hot. The dropout bench
now ramps the supply from 3.3 V to 1.8 V over 30 ms after a 1 ms hold, with
the 1 uF output on, and agrees with the old DC sweep within about 1 mV on
the old circuit. The accuracy bench now steps the load through eleven levels
from 1 nA to 20 mA in one transient, with 8 ms at each level. The
datasheet's dropout curves ramp the same way.

## Loop margin at 2.1 V and 70 C

The loop read 44.8 degrees at tt and 44.4 degrees at ss with high passives,
both at 2.1 V, 70 C and 20 mA, and 44.9 degrees at ff with low passives at
5 mA, on the break at E. None of the sign-off corners reaches 2.1 V at
70 C. There the pass device is near its dropout at 20 mA, G sits near
0.75 V, and the low-side path holds G instead of the follower. Its gain from
E to G was about 4 with a pole on G near 1 MHz, against 0.8 and no lag for
the follower at 3.3 V, so the crossover moved from 250 to 470 kHz and the
path took about 25 degrees there. When hot the amplifier's gain at full
load is higher, and at ss, 2.1 V and 20 mA its response from VOUT to E lags
22 degrees near 450 kHz at 70 C against 9 degrees at 0 C. At 1 to 5 mA the pole of LOW_GATE, which falls with ML8's
current, added its own lag.

ML5 conducts from LOW_SOURCE, which the follower ML4 holds. ML4 carries
ML5's current, so LOW_SOURCE follows E with a gain of about 0.4 and
degenerates ML5 by about a factor of two. CLS, a 0.6 pF MIM capacitor from
LOW_SOURCE to GND, bypasses this degeneration above the path's own pole and
gives the path a lead near the crossover. It moves no operating point, so
the dropout, the gate floor, the supply rejection and the operating points
keep their figures. The table gives the lowest margin on the break at E at
2.1 V and 70 C, from the loop bench at 1, 2, 5 and 20 mA on the extracted
netlists with the buffer edited in place. These trial netlists and runs are
not in the repository, so the figures are design figures.

| Change | tt | ss, high passives | ff, low passives | Cost |
|---|---|---|---|---|
| None | 44.9 deg | 44.4 deg | 45.0 deg | |
| MX 2 um instead of 1 um | 47.4 deg | 48.3 deg | 45.5 deg | gate floor 0.457 V at ss_cold, dropout 233 mV |
| ML8 1 um (1:60 mirror), ML5 doubled | 46.9 deg | 48.3 deg | 46.3 deg | gate floor 0.298 V at ss_cold |
| The same with ML4 at 400 um | 49.8 deg | 50.2 deg | 48.4 deg | 1.9 deg less at ff, 0 C, 5 V and 100 uA |
| ML8 1 um, ML4 at 500 um | 54.0 deg | 54.9 deg | 51.2 deg | ML4 2.5 times larger |
| Ideal 0.5 pF on LOW_SOURCE | 51.6 deg | 53.2 deg | 49.7 deg | none seen |
| Ideal 2 pF on LOW_SOURCE | 45.6 deg | 40.6 deg | 44.5 deg | crossover near 800 kHz at 20 mA |

A wider MX raises the pull-up's conductance on G, but also its current at
the gate floor. A shorter mirror raises LOW_GATE's pole, but ML5 must then
carry more current for the same reach. The capacitor alone changes no DC
figure. With CLS drawn, `signoff run signoff/loop_crossings.toml` on the
design of e2702dc reads 50.1 degrees or more at every crossing at 2.1 V and
47.4 degrees or more at 5.0 V, where four crossings lost 0.5 to 0.6 degrees
against the circuit without CLS. The
buffer's peaking at ss_cold rose from 0.22 to 1.30 dB at 5 mA, against its
3 dB limit. At ss_cold the model bench's load step on the transistors now
undershoots 43.6 mV against the model's 48.5 mV, since the model has no
element for CLS, so the model's agreement there is 11.1 % instead of 3.4 %,
within its 15 % limit.

## Generator shifts a device without its top gate contact

With `topc 0` the kit's MOS generator centres the device's bounding box on
the origin instead of its diffusion, so the source, drain and gate moved by
about 0.2 um from the offsets that the layout scripts assume. The error
amplifier keeps both gate contacts on every unit, and only the lower one is
wired.

## Open top plate of CE

The first wire from CE's top plate to E started at the height where the
plate's bottom-plate strip ends, 0.14 um below the plate itself. A single
MIM unit has no stubs, and its metal 4 plate ends 5 nm past the capacitor,
so the wire stopped just short of it. LVS reported E without CE's top plate,
and both DRC decks reported metal 4 spacing under 0.3 um (met4.2, m4.5ab)
at that gap. The wire now starts at the plate's centre.

## Fringe of the MIM arrays

Magic extracts the fringe between each metal 4 top plate and the metal 3
bottom plate around it as wiring capacitance, in parallel with the kit's
device, which already has a perimeter term. It adds 0.73 pF to Cc (4.5 %)
and 0.51 pF to CB (5 %), and about 40 fF of E's 63 fF of wiring comes from
the edge of CE. The bottom plate of Cc adds 0.16 pF from FOLD_E to ground.
The units are sized to the schematic's capacitance, and the extra fringe is
left in the extraction that the benches simulate.

## Gain below the plan

The amplifier's DC gain at the middle of E's swing is 35.6 dB at tt,
32.8 dB at ss_cold and 38.9 dB at ff_hot, the same on the schematic and on
the extraction. The plan aimed at 45 to 50 dB at the highest corner. At
ff_hot the middle of E's swing (2.2 V) lies below the 2.9 to 4.1 V that the
loop uses between 20 mA and no load, so the offset read there includes
about 23 mV of finite-gain error. The sign-off draws its 30 mismatch samples
at tt only, where the worst reads -33.6 mV. A run of 30 samples at ff_hot
with `signoff sim --samples 30` found one at -37.0 mV, outside the 36 mV
that the accuracy row allows.

## Buffer wiring coupled E into PB

The first drawing of the buffer ran the tracks of each channel in
alphabetical order. E then lay beside G and LOW_BIAS in the PMOS channel, and
its trunk stood beside PB. With that extraction the lowest margin of the loop
at ss_cold, on the break at E and 5 mA, fell from 47.9 to 44.8 degrees. The
loss was found by removing groups of the extracted capacitors and rerunning
the loop bench at ss_cold. All capacitors on PB were worth 2.7 degrees, and
the one from E to PB alone 2.0 degrees. PB is a 50 nA diode with 2 pF, so
near the crossover it is a few hundred kilohms and not a quiet node, and it
also sets the amplifier's tail. The capacitors from G to the inner nets (X,
LOW_GATE, LOW_BIAS, LOW_SOURCE, BOOST_LIMIT) were worth 0.8 degrees, and
those from G to VIN and GND nothing.

The tracks and trunks now keep E, G and PB apart from one another and from
the inner nets, with VIN or GND beside each of them, and every channel has a
GND track under G. ML5 stands beside M12, which shortens E and LOW_GATE.
What remains lies mostly inside the wide devices, where the gates of ML5 and
ML9 run between their sources and drains.

| Drawing | E to PB | E to inner nets | G to inner nets | Lowest margin at ss_cold |
|---|---|---|---|---|
| Schematic with 100 fF on G and 20 fF on E | | | | 47.9 deg |
| Alphabetical tracks | 3.6 fF | 12.7 fF | 19.6 fF | 44.8 deg |
| E and G tracks apart, E trunk beside PB | 7.6 fF | 9.6 fF | 16.1 fF | 44.3 deg |
| E, G and PB apart, GND under G | 0.2 fF | 10.1 fF | 17.4 fF | 46.6 deg |

The margins come from `signoff sim signoff/invarail.toml loop --corner
ss_cold` with the extracted buffer and amplifier. That drawing was 75.4 um
by 72.1 um (5439 um2), with 415 fF of extracted wiring, of which 83 fF was
on G and 26 fF on E. The buffer of the third round keeps the same rules. It
is 84.7 um by 81.5 um (6906 um2), with 458 fF of wiring, 0.20 fF from E to
PB, 7.1 fF from E to the inner nets and 19.8 fF from G to the inner nets,
2.6 fF of it to M15_DRAIN, in the extraction of the sign-off run of
882c7cf.

## Sequencer bench ran without its sequencer

The sequencer bench writes its own ngspice decks, and signoff fills in `$ROOT`
only in the decks that it renders itself. With the d_cosim library named as
`$ROOT/build/rtl/sequencer_cosim.so`, ngspice looked for it under its own
code-model folder, printed that d_cosim failed to load it, and still ran the
transient and exited 0. The bench now fills in the project's root when it
includes `bench/sequencer.inc`, and it stops with an error when a log says
that a library cannot be opened or failed to load.

ngspice also accepts an unknown name on a `.model` line with only a warning.
A misspelt slew parameter would turn the slow part into a good one, so the
bench stops on that warning too.

## Last point of a run before its stop time

At 100 kHz the last point that ngspice wrote lay a rounding step before the
stop time of 1.4 ms, and the bench stopped when it read the signals there.
Each session is now judged up to its last written point, and the bench still
fails when a run ends more than 0.1 % before its stop time.

## Reset test figures read twice

The sequencer bench first echoed the Icarus reset test's output as it was.
signoff reads every `name = N` that a command prints, so under the planted
logic fault it judged two values of `failures`, 84 from the reset test alone
and 88 for the sum. The echo now writes `is` in place of the equals sign, and
only the bench's own sums carry the names of the rows.

## Slow part of the sequencer bench passed

The slow part of the sequencer bench cut the model's pull-down on the pass
gate to 10 nA plus 0.1 % of the pass current. The final model holds its sink
limit at no less than twice its source current, which is about 12 uA with the
11 mA of the test, so the cut left VOUT only 20 mV low under the 10 mA step,
the window read the part as good, and the bench counted two failures in a CI
run. The slow part now puts 1 uF on the pass gate instead of about 3 pF, and
VOUT falls 175 mV and is still outside the window at the read edge.

## Datasheet dropout read at the source

The first dropout sweep of the datasheet took VIN from the swept source, in
front of the 1 ohm source impedance, and read 185 mV at tt where the sign-off
bench reads 164.9 mV at the pin. At 20 mA the source impedance drops 20 mV.
The sweep now writes v(vin) at the pin, and both read 165 mV at tt.

## Behavioural model

`model/invarail.va` models the whole regulator with the ports of the top
cell, in smooth functions only. `make model` compiles it with OpenVAF into
`build/model/invarail.osdi`, which the `[spice] osdi` key of
`signoff/invarail.toml` loads into every ngspice run. The output capacitor
and its ESR stay outside the model, in the bench. The model bench
(`bench/model.py`, bench `model`) simulates the blocks at the corner it runs
at, fits the parameters, runs the 0 to 20 mA step with 1 us edges on the
model and on the whole circuit, and prints every parameter and the
undershoot error. In the sign-off run that the figures below come from, it
took two to three minutes a corner, going by the times of the files it left,
while the other benches shared the machine.

The defaults in the `.va` file are the fit at tt of that run. The bench
writes its own card at each corner and does not use them.

### Equations

FB follows `divider_ratio * V(SENSE)` through a pole at `amp_pole2`, and
SENSE draws `V(SENSE) / divider_resistance`.

The pass device is an EKV-like PMOS. With `p = (Vsg - pass_threshold) /
pass_slope` and `F(u) = ln(1 + exp(u))^2`, it carries
`pass_specific * (F(p / 2Ut) - F((p - Vsd) / 2Ut))`. Its width is in
`pass_specific`.

The inner node BOOST stands for the amplifier's BOOST, where the buffer's
copy of the load charges CB against the diode MD. With `I_pass` the pass
current, never taken below zero, the copy is `boost_standing + boost_slope *
I_pass`, and MD draws `I_MD = boost_standing * exp(V(BOOST) / boost_swing)`.

```
boost_capacitance * dV(BOOST)/dt = boost_standing + boost_slope * I_pass - I_MD
```

MD's current therefore equals the copy once BOOST has settled, and lags it
by the pole of MD's transconductance on CB.

The amplifier's figures move from their no-load values to the `_heavy`
values, which the bench takes with the boost of 20 mA (`load_reference`).
The static figures follow the load, because E's place in the output range
sets them. With `share = I_pass / load_reference`, clipped smoothly to 1,
the inverse of `gain`, `offset` and `rest` move linearly in `share`. The
bandwidth and Cc's corner follow MD's current instead, because the boost
sets the currents of M1 and M5. With `boosted = (I_MD - boost_standing) /
(boost_slope * load_reference)`, clipped smoothly between 0 and 1.25, the
gain-bandwidth `gain * pole1` and `coupling_pole` move linearly in `boosted`
from their no-load values to their `_heavy` values, and `pole1` is that
gain-bandwidth over the present `gain`.

The amplifier's target is `E* = rest + gain * (V(FB) - V(VREF) - offset)`,
clipped smoothly between `amp_floor` and `VIN - amp_headroom` with 20 mV
corners. The ceiling never falls below `amp_floor + 0.1 V`. `e_clamped` is
E clipped between the same limits with 2 mV corners. Its corners are narrow
because the pull term below would otherwise shift E near the ceiling, as it
did at ff_hot.

Cc couples VOUT into E through M5, and M5's current grows exponentially as
FOLD_E falls. The model carries this on the inner node `coupled`, with
`coupling_drive = amp_coupling_swing * (1 - exp((V(coupled) - V(VOUT)) /
amp_coupling_swing))`.

```
dV(coupled)/dt = 2 pi coupling_pole * coupling_drive
dE/dt = 2 pi pole1 * (E* - E - 100 * (E - e_clamped)) + coupling * 2 pi coupling_pole * coupling_drive
```

For small steps `coupling_drive` is `V(VOUT) - V(coupled)`, and between the
first pole and `coupling_pole` E moves `coupling` (Cc over the capacitance
on E) times as far as VOUT. Above `coupling_pole` the path is limited by the
transconductance of the output cascode M5. When VOUT rises, `coupling_drive`
saturates at `amp_coupling_swing`, and when VOUT falls it grows
exponentially. The term with `e_clamped` pulls E back quickly once Cc drives
it past its range. `coupling` falls from `amp_coupling` to
`amp_coupling_heavy` as `e_clamped` falls from `amp_rest` to
`amp_rest_heavy`, clipped smoothly to that span, because ML5's gate in the
buffer adds to the capacitance on E once ML5 turns on.

The buffer's static map is `G* = buffer_rest + buffer_gain * (e_clamped -
buffer_input)`, clipped between `buffer_floor` and VIN. G is pulled up by
`I_up = buffer_source + buffer_source_slope * I_pass` and down by `I_down`,
against `gate_capacitance`. The static pull-down, with `x = (G* - G) /
buffer_linear` and the sink limit `I_sink = buffer_sink +
buffer_sink_slope * I_pass`, never less than `2 * I_up`, is

```
I_static = I_sink * I_up * exp(-x) / (I_sink - I_up + I_up * exp(-x))
```

It equals `I_up` at `G = G*`, tends to `I_sink` when G is far above its
target and to zero when it is far below. `I_down` follows `I_static` in the
log domain, `(buffer_source / 2 pi buffer_pole) * d ln(I_down)/dt = I_static
- I_down`, because the inner nodes of the pull-down charge with its own
current. A small pull-down therefore lags by microseconds and a large one by
nanoseconds.

M17's gate carries the rise of G through Cb and recovers through Rb, so its
kick k obeys `k + m17_recovery * dk/dt = m17_recovery * m17_coupling *
dG/dt`. M17 draws `m17_standing * exp(k / m17_swing)` from VOUT.

TEST_EN and LOAD_EN switch at 0.9 V through tanh steps. The test load draws
`test_bleed` under TEST_EN and `test_load` more when LOAD_EN is also high.
M17's current and the test load fade out through a tanh step when VOUT is
below 0.2 V. The held tap tracks `0.5 * V(VOUT)` within 1 us while LOAD_EN
is low and holds it when LOAD_EN rises. WIN_OK drives VOUT through 1 kOhm
while TEST_EN is high and VOUT lies between `window_low` and `window_high`
times the held value, and drives 0 V otherwise. VIN draws a fixed
`ground_current` of 1 uA besides the pass current. It is not fitted, because
the quiescent bench judges the ground current on transistors.

### Where the parameters come from

The amplifier, buffer and overshoot decks take PB and NB from the bias cell
itself, so their bias follows the cell's resistor at each corner. The window
deck feeds NB from a high-resistance poly strip into a unit diode, and the
pass device deck needs no bias. Each deck holds VOUT at 1.8 V where the
block sees it, except the window deck, which ramps it. The buffer decks put
BOOST on a copy of MD with one 70 um MIM plate. The amplifier decks load E
with the buffer and the pass device as in the regulator, with the buffer's
boost into its own copy of MD. Each deck is named by the file that the bench
writes into the corner's folder.

| Parameters | Deck | Reading |
|---|---|---|
| `pass_specific`, `pass_threshold`, `pass_slope` | `pass_device`, DC sweep of Vsg at Vsd = VIN - 1.8 V | least-squares fit of log current between 10 nA and 40 mA |
| `divider_ratio`, `divider_resistance` | `pass_device`, divider with SENSE at 1.8 V | FB over SENSE, SENSE over its current |
| `buffer_input`, `buffer_rest`, `buffer_gain`, `buffer_floor` | `buffer_static`, buffer loaded by the pass device, DC sweep of E | E where G gives 0.2 uA and 20 mA in the pass fit, G at E = 0 |
| `amp_floor`, `amp_headroom`, `amp_offset`, `amp_rest` | `error_amp_light`, error_amp driven from SENSE through the divider, DC sweep | the ends of E, then FB and E where E stands at `buffer_input`, as in the loop at no load |
| `amp_gain`, `amp_pole1`, `amp_pole2` | the same at that point, AC from SENSE | low-frequency gain over the divider ratio, the -3 dB point, the -135 degree point |
| `amp_coupling`, `amp_coupling_pole` | the same, AC from VOUT | a band-pass fit of E over VOUT, `amp_coupling * f * corner / sqrt((f^2 + amp_pole1^2) * (f^2 + corner^2))`, from a decade below the peak to where it has fallen tenfold |
| The `_heavy` values | `error_amp_heavy`, the same with the buffer's boost current at 20 mA fed into BOOST, at the E that gives 20 mA | as above |
| `boost_capacitance` | `error_amp_light` and `error_amp_heavy`, unit AC current into BOOST at 3 MHz | capacitance of BOOST's admittance, mean of the two runs |
| `amp_coupling_swing` | `error_amp_ramp`, E held at `buffer_input`, no boost, VOUT falling at 20 mV/us (20 mA into 1 uF) from 5 to 15 us | FOLD_E's drop at the end of the ramp, solved for the swing in `20 mV/us = 2 pi amp_coupling_pole * swing * (exp(drop / swing) - 1)` |
| `buffer_source`, `buffer_source_slope` | `buffer_drive`, G held at the 0.2 uA and 20 mA gates, E at its top | current into G, a straight line in the pass current |
| `buffer_sink`, `buffer_sink_slope` | the same, E at its floor | current out of G, a straight line in the pass current, never falling |
| `boost_standing`, `boost_slope`, `boost_swing` | the same, at the no-load gate with E at its top and at the 20 mA gate with E where the static map puts it | MD's current as a straight line in the pass current, and BOOST's rise per e-fold of MD's current between the two points |
| `buffer_linear`, `buffer_pole` | the same at the no-load point, E moved by 10 mV and then AC on E | `buffer_gain * I_up * (1 - I_up / I_sink)` over the transconductance, and the -3 dB point of the AC transconductance |
| `gate_capacitance` | the same, AC on G at 3 MHz | mean of the no-load and 20 mA points |
| `m17_standing`, `m17_swing`, `m17_coupling`, `m17_recovery` | `overshoot`, G rising 0.3 V in 1 us | VOUT current before the edge and its peak, the kick on M17's gate and its decay to 1/e, with the decay within the edge undone |
| `window_low`, `window_high`, `test_bleed`, `test_load` | `window`, window_comparator and test_load, hold at 200 us, VOUT ramped 100 mV down and up in 2 ms | VOUT over the held value where WIN_OK falls, and the rail current with the bleed and the load |

In `bench/model.py`, `run_buffer_drive` reads MD's current and BOOST,
`run_amplifier` reads BOOST's admittance and hands the AC curve from VOUT to
`fit_coupling`, and `run_coupling_ramp` reads FOLD_E and solves for the swing
in `coupling_swing`. `fit` turns the readings into the card.

The main figures of the fit follow. They come from the sign-off run
`signoff run signoff/invarail.toml` on the design of e2702dc, with the error
amplifier, the buffer and the overshoot network extracted and every other
block from its schematic. Each corner's decks, logs and fitted card (in
`model_step.sp`) are in `build/signoff/invarail/spec/model/CORNER/`.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| `amp_gain`, no load / 20 mA | 99.3 / 229 | 68.3 / 27.5 | 52.2 / 367 |
| `amp_pole1`, no load / 20 mA | 3.10 / 31.1 kHz | 3.16 / 114 kHz | 8.41 / 27.3 kHz |
| `amp_pole2` | 412 kHz | 467 kHz | 420 kHz |
| `amp_coupling`, no load / 20 mA | 19.2 / 15.6 | 18.8 / 10.4 | 19.1 / 16.6 |
| `amp_coupling_pole`, no load / 20 mA | 59.6 kHz / 1.32 MHz | 70.8 kHz / 1.84 MHz | 58.2 kHz / 1.30 MHz |
| `amp_coupling_swing` | 34.7 mV | 37.8 mV | 37.7 mV |
| `amp_offset`, no load / 20 mA | -1.66 / -3.92 mV | -5.01 / -6.61 mV | 1.86 / -2.46 mV |
| `amp_rest`, no load / 20 mA | 2.116 / 1.047 V | 0.646 / 0.249 V | 4.226 / 3.098 V |
| `boost_standing`, `boost_slope` | 6.26 pA, 8.68e-6 | 15.4 pA, 7.45e-6 | 5.54 pA, 10.3e-6 |
| `boost_swing` | 55.5 mV | 52.2 mV | 60.1 mV |
| `boost_capacitance` | 11.4 pF | 12.6 pF | 10.3 pF |
| `buffer_gain` | 0.70 | 1.93 | 0.70 |
| `buffer_source`, `buffer_source_slope` | 52 nA, 1.07e-3 | 40 nA, 1.18e-3 | 73 nA, 0.88e-3 |
| `buffer_sink` | 1.73 mA | 0.35 mA | 4.26 mA |
| `buffer_pole` | 89.1 kHz | 7.94 kHz | 100 kHz |
| `gate_capacitance` | 2.12 pF | 4.09 pF | 2.26 pF |
| `pass_specific`, `pass_threshold`, `pass_slope` | 1.56 mA, 0.944 V, 1.79 | 0.72 mA, 1.034 V, 1.74 | 2.18 mA, 0.794 V, 1.76 |
| `m17_standing`, `m17_swing` | 192 nA, 96 mV | 200 nA, 93 mV | 212 nA, 106 mV |
| `m17_coupling`, `m17_recovery` | 0.92, 8.1 us | 0.93, 9.5 us | 0.92, 6.7 us |
| `window_low`, `window_high` | 0.9717, 1.0281 | 0.9717, 1.0280 | 0.9711, 1.0286 |

`m17_standing` is the whole current that the overshoot network draws from
VOUT, so it includes the current of its mirror.

### Agreement

The figures come from the same sign-off run, whose `command.log` in each
corner's folder holds the bench's printed figures. You can rerun one corner
with `signoff sim signoff/invarail.toml model --corner CORNER --out
build/FOLDER`, which uses the layouts where there are any unless you add
`--schematic`. Give it `--out`, because without it the command empties
`build/signoff/invarail`, the folder of the sign-off run. The undershoot is
the lowest VOUT after the step against VOUT just before it, as the load step
bench reads its first step.

| Corner | Transistors | Model | Error | Limit |
|---|---|---|---|---|
| tt | 76.71 mV | 79.98 mV | 4.3 % | at most 15 % |
| ss_cold | 43.65 mV | 48.51 mV | 11.1 % | at most 15 % |
| ff_hot | 79.65 mV | 79.45 mV | 0.2 % | at most 15 % |

The model_agreement row of the run reads 11.14 % at ss_cold, its worst
corner. The model has no element for CLS, whose lead speeds the low-side
path's pull-down on the first edge at ss_cold.
The model now carries the boost's settling through CB, but the bench prints
only the undershoot, so the run gives no figure for the recovery after it.

### Planted fault in the pass device

`tests/faults/pass_device_width.patch` gives the pass device 10 parallel
devices instead of 30, so it is 1 mm wide instead of 3 mm. The faults check
of the same sign-off run says the phase margin row catches it, with
35.7 degrees at ff_hot against a limit of 45 degrees. Without the fault the
lowest margin of that run is 50.5 degrees, at ff_hot, and the lowest at tt
is 51.9 degrees.

The model bench shows the fault in the pass device's fit. The figures below
come from an earlier run of the model bench at tt on the schematic netlists,
with the patch applied and outside CI, so they are not the extracted figures
of the agreement table. The fit puts part of the change into the threshold
and the slope, so `pass_specific` falls to a quarter of its clean value
rather than to a third.

| Figure at tt | Clean | Fault |
|---|---|---|
| `pass_specific` | 1.5558 mA | 0.3726 mA |
| `pass_threshold` | 0.944 V | 0.920 V |
| `pass_slope` | 1.7875 | 1.7375 |
| Undershoot on transistors | 66.86 mV | 77.28 mV |
| Undershoot on the model | 68.99 mV | 82.76 mV |
| Error | 3.19 % | 7.08 % |

The model follows the fault's undershoot to 7.08 %, inside the 15 % limit,
so the agreement row does not name this fault.

## OpenVAF stalled on a varying factor before ddt()

With the coupling pole following the load as a factor on `ddt()`, the
transient stopped at 1 ns with "Timestep too small" on the model's inner
nodes, although the operating point converged. OpenVAF turns such a product
into an implicit equation. Every `ddt()` in the model now has a constant
factor, and the varying pole multiplies the static terms instead.

## Cc's path without the cascode's corner

The first model let Cc move E by `amp_coupling` times VOUT at every
frequency above the first pole. E then fell 200 mV within the 1 us edge
where the transistors' E fell 17 mV, and the model's undershoot was 56.7 mV
against 91.2 mV at tt. Cc's current reaches E through M5, whose
transconductance over Cc set a corner near 45 kHz at no load. The bench now
reads that corner from the AC run from VOUT, and the model filters the path
there.

## Buffer transconductance against the sink limit

A tanh between the source and sink limits gave a `buffer_linear` of 433 V at
tt, because the sink limit (1.4 mA) is 26000 times the source (52 nA), and
the measured transconductance at no load is that of a 52 nA follower. The
pull-down now grows exponentially from the source current towards the sink
limit, so its slope at no load is set by the source current alone.

## Gate capacitance read inside the buffer's loop

Read at 100 kHz, the imaginary part of G's admittance included the phase lag
of the buffer's own loop. It gave 4.97 pF at ss_cold, and with the planted
one-third pass device it rose instead of falling. At 3 MHz the loop has no
gain left, and the figure then fell from 2.92 to 0.95 pF with the fault at
tt.

## Pull-down too fast at ss_cold

With a static pull-down the model's G fell 1.6 us ahead of the transistors
at ss_cold, and the error was 15.5 %. At ss_cold the low-side path pulls G
through LOW_GATE, which charges with the path's own nanoamperes, so the
buffer's transconductance had a corner at 14 kHz at no load against 224 kHz
at tt. In the sign-off run of 882c7cf, which the behavioural model section
quotes, it is 7.9 kHz at ss_cold against 89 kHz at tt. The pull-down now
follows its static value in the log domain with that corner, and the error
at ss_cold fell to 8.6 %.

## Inner nodes of the model

ngspice names the model's inner nodes with a hash, `nmodel#g` and
`nmodel#e` for an instance `Nmodel`, not with a dot. A `.save` of
`v(nmodel.g)` saves nothing and gives no error.

## Model oscillated at 20 mA

With the amplifier fitted at the middle of E's swing, `amp_pole1` rose tenfold
at 20 mA while the gain rose too, and the model's loop held a 13 mV
oscillation at tt and 17 mV at ff_hot that had not died out after 2 ms. The
middle of the swing is not where the loop holds E (2.12 V at no load and
1.05 V at 20 mA at tt in the sign-off run of 882c7cf).
The bench now takes both amplifier runs at those points of E, and the model
then settled within 2 mV of its loaded VOUT by 40 us after the edge at every
corner.
