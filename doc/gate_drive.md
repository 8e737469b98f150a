# Invarail pass gate drive

The pass gate G is driven by the buffer between the error amplifier's output
E and the 3 mm pass device. This page describes the reworked drive, from the
follower that sets G at light load to the low-side path that takes G down to
the dropout point. The page was the plan that the review of the gate drive
read before the cells were drawn (design review, section "Review of the pass
gate drive"), and it now describes the drawn design of e2702dc. Figures
marked "schematic" come from `signoff sim ... --schematic`, and the others
from `signoff run signoff/invarail.toml` on that design, with the buffer and
the amplifier extracted.

## Structure

The follower M12 is a PMOS source follower from E to G in its own n-well tied
to G. Its drain current flows into the diode M13, and M14 mirrors it eight
times onto G as a shunt pull-down. The pull-up on G is MUP (a 100 nA PB
mirror) and M15, a 1/1000 copy of the pass device with its gate on G, which
raises the follower's current in proportion to the load. M16 sends a
1/28000 copy of the load to the amplifier's boost input BOOST.

Below the follower's reach, the low-side path pulls G down. ML5, a PMOS with
its gate on E, conducts from the node LOW_SOURCE into the diode ML8 as E
approaches its floor, and ML9 mirrors that current 120 times onto G.
LOW_SOURCE is held by the NMOS follower ML4 from a two-diode reference stack
(ML1 into ML2 and ML3). MLS sinks 25 nA from LOW_SOURCE, so ML4 always
conducts and LOW_SOURCE cannot float up to G at light load.

Where the path holds G, its gain from E to G is about 4, and the pass
device's gate makes a pole on G near 1 MHz at 20 mA. ML4 carries ML5's
current, so LOW_SOURCE follows E by about 0.4 and degenerates ML5 by about
a factor of two. CLS, a
0.6 pF MIM capacitor from LOW_SOURCE to GND, bypasses that degeneration
above the path's own pole, and the lead that this gives the path offsets
the lag of G near the loop's crossover. At 2.1 V and 70 C, where the loop
crosses near 500 kHz at 20 mA, it keeps at least 50.1 degrees at every load
and process. CLS carries no current and moves no operating point.

MX is a PMOS in series with M15's drain, with its gate on ground. While G is
high, MX is a closed switch and M15 is diode-connected as before. When G falls
below about one threshold, MX holds M15's drain near 1.7 V, close to the pass
device's own drain, so M15 copies the pass device in the triode region
instead of overcopying it in saturation. At 20 mA and 2.1 V at ss, 0 C, M15
carries 22.7 uA instead of 31.2 uA (operating points below and in the design
notes), and the low-side path has less pull-up to
overcome at the dropout point.

| Device | Size (W/L um, fingers) | Role |
|---|---|---|
| M12 | 20/0.7, 2 | Follower from E to G, own n-well on G |
| M13, M14 | 1/1, 8/1 with 8 fingers | Shunt feedback, 8 times |
| MUP | 2/4 | 100 nA pull-up from PB |
| M15 | 3/0.5, 2 | 1/1000 copy of the pass device |
| MX | 1/0.5 | Drain limiter of M15, gate on ground |
| M16, MLIMIT | 0.42/2, 10/1 | Load sense for the amplifier's boost |
| MCX | 8/4 | Gate capacitor on X, against the coupling from G through M12's wiring, no measurable effect in the final design (design notes) |
| ML1, ML2, ML3 | 1/4, 1.5/4, 1.5/4 | 50 nA reference stack for LOW_SOURCE |
| ML4, MLS | 200/0.5, 20 fingers; 1/8 | Follower and its 25 nA sink |
| ML5 | 30/0.5, 3 | Low-side input on E |
| CLS | 17.5/17.5 MIM, about 0.6 pF | Bypass of ML4's degeneration of ML5 near the loop's crossover |
| ML8, ML9 | 0.5/1; 30/0.5, 3 | 120 times mirror onto G, short for a fast LOW_GATE |

The amplifier changes with the drive. Cc is 9.0 pF in five units instead of
16.2 pF in nine, and CE is 0.30 pF instead of 0.66 pF, at tt from an AC run
of the kit's MIM model. The ratio Cc/C_E, which sets how far E moves with
VOUT on a load edge, goes from about 25 to about 31 before wiring, while the
corner gm(M5)/Cc of the inner loop through Cc nearly doubles. M5 and M6 are 6 um wide
instead of 4 um, which lowers the floor of E under the boost. The clamp
diodes MK1 and MK2 are 16 um wide instead of 4 um, because the follower's
lower source-gate voltage needs E up to 4.3 V at no load at ff, 70 C and
5 V. MK3 is 1/8 instead of 1/4, so the stack carries 25 nA and the clamp
sits about 80 mV higher at ff, 70 C and 5 V. The tail MT is two PB fingers
at L = 5 um, about 75 nA instead of 50 nA. The fold sinks keep their
current, so the supply current does not change, and the offset that the
fold sinks and the mirror M7 and M8 refer to the input falls by about a
third. CD, a 0.3 pF MIM capacitor, holds the cascode bias CASCODE against
what E and MIRROR couple into it through the wiring. These four changes
came from the review of this page and from the runs of the drawn cells
(design review, section "Review of the pass gate drive", and the design
notes).

The pass device stays at 3 mm. A DC run of it at ss, 0 C, with 195 mV from VIN
to VOUT and G at 0.3 V, carries 26.7 mA, so 3 mm meets 200 mV less the 5 mV
wiring budget once the drive takes G to 0.3 V. A 3.3 mm device moved the
schematic dropout at ss_cold only from 221 to 217 mV and cost 1.6 degrees at
ss_cold and at ff, 70 C, 2.1 V.

## Operating points

The table gives G, E, the follower's current (M12 plus M14), the low-side
path's current (ML9), M15 and the follower's share of the pull-down on G at
ss_cold, schematic, from `signoff sim bench/design.toml operating_point
--corner ss_cold --schematic`, which steps the load through one transient.

| ss_cold | G | E | Follower | Low-side | M15 | Follower share |
|---|---|---|---|---|---|---|
| 0 | 1.401 V | 0.650 V | 15.5 nA | 24.7 nA | 0.91 nA | 38.5 % |
| 1 uA | 1.325 V | 0.628 V | 4.2 nA | 40.9 nA | 5.7 nA | 9.3 % |
| 30 uA | 1.181 V | 0.564 V | 0.6 nA | 176 nA | 137 nA | 0.3 % |
| 1 mA | 1.003 V | 0.426 V | 0.2 nA | 2.66 uA | 2.62 uA | 0 % |
| 20 mA | 0.625 V | 0.251 V | 0 | 22.7 uA | 22.7 uA | 0 % |

At tt and ff_hot the follower carries more than 97 % of the pull-down at every
load from 0 to 20 mA. At ss, 0 C and 2.1 V the follower's range in E is only
0.25 V above the amplifier's floor, and the low-side path shares G with it at
no load and holds G from about 1 uA up. At ff, 70 C and 2.1 V with low
passives the follower holds G up to about 1 uA, and the path takes over from
about 30 uA (35 % follower share at 30 uA, 1.2 % at 1 mA).

## Figures

| Row | Drawn, extracted | Limit |
|---|---|---|
| Dropout at tt, ss_cold, ff_hot | 123.9, 223.1, 98.0 mV | at most 250 mV |
| Lowest phase margin, both breaks | 51.9, 59.4, 50.5 deg at tt, ss_cold, ff_hot | at least 45 deg |
| Lowest phase margin at the ten crossings of 2.1 and 5.0 V with 0 and 70 C, from `signoff run signoff/loop_crossings.toml` | 47.4 deg at ss, 70 C, 5.0 V | at least 45 deg |
| Undershoot, worst of three edges | 83.8 mV at tt | at most 100 mV |
| Overshoot | 16.5 mV at ss_cold | at most 60 mV |
| Ground current at tt | 0.908 uA | at most 2 uA, stretch 1 uA |
| Start-up at ss_cold | 917 us | at most 1000 us |
| Buffer gate floor at ss_cold | 0.275 V | at most 0.3 V |

The first 0 to 20 mA edge settles within 1 % in 38.9 us at tt, with a second
dip of 40.5 mV. The dip comes from the boost. While BOOST charges CB over
about 40 us, the rising fold currents pull FOLD_E down by about 0.1 V, and
the current that this draws through Cc acts as a 20 mV offset at FB until
BOOST has settled. The drawn wiring first took the margin at 20 mA down to
46.5 degrees, until the channels of the amplifier were reordered and CD was
added, and the design notes give the runs.

## Self-test hold

The sequencer bleeds for 256 tester cycles instead of 64 before it raises
LOAD_EN, so that VOUT has settled from the bleed's own 1 mA step when the
window holds its middle tap, at 1 MHz as at 100 kHz. The read stays 16 cycles
after the load.
