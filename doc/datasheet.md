# Invarail datasheet

## Description

Invarail is a 1.8 V, 20 mA low-dropout regulator on SKY130 for the always-on
domain of an image sensor. It draws 0.9 uA from its supply at no load, so the
domain can stay powered while the sensor sleeps. A folded-cascode error
amplifier drives an adaptively biased source-follower buffer with shunt
feedback, which drives a 3 mm PMOS pass device. The buffer's bias and the
amplifier's bias rise with the load, so the loop stays stable from no load to
20 mA with a 1 uF output capacitor. A transistor coupled to the pass gate
through an RC network helps the output back down after a load release.

For production test, a window comparator and a switched 10 mA load, both
powered only while TEST_EN is high, let a small sequencer tell the tester
whether the loop recovers from a load step. The result is one pass bit.

```
 VIN ─┬───────────┬─────────────┬──────────────┐
      │           │             │              │
    bias ─PB,NB─► error_amp ─E─► buffer ──G──► pass_device ──┬── VOUT ── load, 1 uF
                  Cc to VOUT     BOOST ▲ to amp               │
                      ▲                │   overshoot ◄── G ───┤  Cb on G, M17 on VOUT
  VREF 0.9 V ─────────┘ FB ◄── divider ◄── SENSE ◄────────────┘  tied at the load
  TEST_EN ─► window_comparator, test_load on VOUT ─ WIN_OK ─► sequencer ─ LOAD_EN
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | Input, 2.1 to 5.0 V, rising no faster than 29 mV/us |
| VOUT | output | Regulated 1.8 V, up to 20 mA |
| SENSE | input | Kelvin sense for the divider, tied to VOUT at the load |
| GND | supply | Ground |
| VREF | input | 0.9 V reference from outside |
| TEST_EN | input | Powers the window comparator and the 1 mA bleed |
| LOAD_EN | input | Adds the 10 mA test load while TEST_EN is high |
| WIN_OK | output | High while VOUT is inside the window around its held value, held low while TEST_EN is low |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VIN | 2.1 | 3.3 | 5.0 | V |
| VIN rise rate | | | 29 (2.9 V in 100 us) | mV/us |
| Ambient temperature | 0 | 27 | 70 | C |
| Reference VREF | | 0.9 | | V |
| Load current | 0 | | 20 | mA |
| Output capacitor | | 1 | | uF |
| Output capacitor ESR | | 20 | | mOhm |
| Sequencer supply and tester levels | 1.62 | 1.8 | 1.98 | V |
| Tester clock | 0.1 | | 1 | MHz |

A faster rise of VIN at light load fails. VOUT is left above the accuracy
band until M17 and the divider discharge the output capacitor.

## Electrical characteristics

The figures come from `signoff run signoff/invarail.toml` on the design of
e2702dc, which `.ci/run` repeats on a fresh clone, unless the source column
names the datasheet sweeps. The error amplifier, the buffer and the overshoot
network are simulated from their extracted layouts, and the other blocks
from their schematics. VIN is fed through 1 Ohm, and the loop is loaded by
a resistor set for each load current at 1.8 V. Minimum and maximum cover
the corners tt (3.3 V, 27 C), ss_cold (slow, 2.1 V, 0 C, high resistors
and capacitors) and ff_hot (fast, 5.0 V, 70 C, low resistors and
capacitors), and for the output voltage and the window 30 fixed-seed
mismatch samples at each corner. Typical is tt without mismatch.

| Parameter | Condition | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| Ground current | no load, 3.3 V, test circuits off | | 0.908 | 2 (limit) | uA | sign-off run, tt only |
| Output voltage | 0 to 20 mA, 2.1 to 5.0 V, mismatch | 1.760 | 1.797 | 1.819 | V | sign-off run, accuracy and quiescent benches |
| Dropout | 20 mA, output 1 % below its value at 3.3 V | 98.0 | 123.9 | 223.1 | mV | sign-off run |
| Phase margin | 0 to 20 mA, resistor load, both breaks | 50.5 | 51.9 | | deg | sign-off run |
| Buffer peaking | 0 to 20 mA | | 0.11 | 1.30 | dB | sign-off run |
| Undershoot | 0 to 20 mA, 1 us edge, worst of three edges | | 83.8 | 83.8 | mV | sign-off run |
| Overshoot | 20 mA to 0, 1 us edge | | 15.8 | 16.5 | mV | sign-off run |
| Supply rejection | 10 kHz, 20 mA | 29.8 | 36.0 | | dB | sign-off run |
| Regulation error, whole circuit | start-up, load steps, self-test | | 0.44 | 1.05 | % | sign-off run, function bench |
| Start-up settling to 4 % | 1 ms supply ramp, no load | | 543 | 917 | us | sign-off run |
| Window half-width at the output | either trip point, mismatch | 42.2 | | 58.5 | mV | sign-off run |
| Held tap shift at LOAD_EN | referred to the output | | 0.18 | 0.35 | mV | sign-off run |
| M17 peak current | 20 mA release | | 3.3 | | uA | sign-off run, load step bench |
| Recovery to 10 mV | after a 20 mA release | | 6.3 | | ms | sign-off run, load step bench |
| Model undershoot error | 0 to 20 mA step, model against transistors | | 4.3 | 11.1 | % | sign-off run, model bench |

Every row of the specification is met at these corners. At the ten other
crossings of 2.1 and 5.0 V with 0 and 70 C at typical, slow and fast
transistors, the phase margin is at least 47.4 deg (`signoff run
signoff/loop_crossings.toml`, lowest at slow transistors, 5.0 V and 70 C).
The supply rejection misses the stretch goal of 40 dB at ss_cold and tt. The
output voltage and the window are untrimmed. The crossings of the ranges, run
outside CI with `bench/design.toml`, are in the design notes.

## Self-test

The tester raises TEST_EN after VIN has settled, which powers the window
comparator and a 1 mA bleed on VOUT. The sequencer counts the tester clock.

| Step | Clock edge after TEST_EN is synchronised | Action |
|---|---|---|
| Bleed | 0 to 256 | The output settles on the 1 mA bleed |
| Load | 256 | LOAD_EN rises, adds 10 mA and makes the window hold its middle tap |
| Read | 16 after LOAD_EN | The sequencer captures WIN_OK |
| Decide | 2 after the read | test_done rises with test_pass |

A part passes when VOUT has come back inside the window 16 clock periods
after the 10 mA step. Dropping TEST_EN clears the sequencer at once and
removes the load.

The sequencer's own bench runs the Verilator build of the logic in ngspice
beside the Verilog-A model, with tester clocks of 100 kHz and 1 MHz, a good
part, a part whose gate slews too slowly to recover, and a test cut short by
TEST_EN. In the sign-off run above it counts 0 failures of 64 checks, and the Icarus
reset test 0 unknown outputs. Through the stock OpenROAD flow on the
sky130hd cells at a 1 MHz clock with a 5 % derate, the sequencer routes with
0 violations, 798.3 ns of setup slack at the slow corner and 0.208 ns of hold
slack at the fast corner.

## Main curves

The curves come from `make datasheet`, which runs the sweeps of
`datasheet/sweep.sh` and draws them with `datasheet/plot.py`. That run is not
part of CI. Its figures and its failures are listed in the datasheet record
(`doc/datasheet_record.md`), which the plotting script writes. The recorded
run was made on the design of e2702dc, and its figures agree with the
sign-off run above where both measure the same thing. The dropout curves
ramp the supply down over 34 ms at each load instead of sweeping it in DC,
as the dropout bench does.

![Load and line regulation](datasheet/regulation.png)

![Ground current against supply and temperature](datasheet/ground_current.png)

![Dropout against load](datasheet/dropout.png)

![Phase margin against load](datasheet/phase_margin.png)

![Supply rejection against frequency](datasheet/psrr.png)

![Load step](datasheet/load_step.png)

![Start-up](datasheet/startup.png)

## Layout

The error amplifier, the buffer and the overshoot network are drawn by one
Magic script each. Each passes the kit's DRC and matches its schematic in LVS.

The buffer's area is that of `signoff run signoff/buffer.toml` on the design
of e2702dc, the error amplifier's that of `signoff run
signoff/error_amp.toml` on the design of 882c7cf, and the overshoot
network's that of the CI run of commit 67c9a75. Neither of the last two
cells has changed since.

| Cell | Area | Wiring capacitance |
|---|---|---|
| error_amp | 32492 um2 | 1823 fF |
| buffer | 8814 um2 | 493 fF |
| overshoot | 6234 um2 | 204 fF |

![Error amplifier layout](error_amp_layout.png)

![Buffer layout](buffer_layout.png)

![Overshoot network layout](overshoot_layout.png)
