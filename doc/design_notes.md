# Invarail design notes

Each note below is a failure met while the first whole circuit was brought up
at the typical corner, with its cause and the fix now in the sources. Figures
come from `signoff sim signoff/invarail.toml BENCH --corner tt` on the
schematic netlists unless a note names another corner.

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
path (ML1 to ML7) now takes over from M14 as E nears its floor, and a second
pull-down (ML8, ML9) beside M14 pulls G towards 0.3 V. The dropout is 106 mV
at tt, and G is 0.056 V with the pass device carrying 20 mA at ss_cold.

## Light-load ratchet with a large Cc

With Cc of 5 pF or more the loop relaxed at light load together with the
boost capacitor CB, and VOUT climbed in steps. Cc is now about 4 pF, which
costs phase margin between 100 uA and 1 mA (18.6 degrees at 1 mA, SENSE
break). That row is open.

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

The schematic generator first placed the source of `pfet_g5v0d10v5` at the
lower pin. The symbol's source is at (20, -30) and its drain at (20, 30), and
`tools/draw_leaf.py` now follows that.

## AC benches found a false operating point

With an ideal current sink as the load, the operating point of the loop and
buffer benches at ss_cold and 1 mA settled with VOUT at -0.69 V, and no
crossover was found. Both benches now load the output with a resistor set for
each current at 1.8 V, so that no solution with VOUT below ground exists. The
loop bench also wraps each phase into the range from -360 to 0 degrees, so
that a loop that starts inverted reads as unstable instead of as a margin
above 180 degrees.

## Dropout and accuracy ignored the corner's supply

The dropout and accuracy decks first set their supply to fixed values, so a
corner's supply never reached them. The dropout sweep now starts at the
corner's supply, and the accuracy deck runs the corner's supply and both ends
of the line.

## Buffer at ss, 0 C and 2.1 V

At ss_cold the no-load pass gate must sit near 1.40 V, only 0.70 V below VIN.
E then lies near 0.64 V, where ML2 still shares the low-side reference, so
the low-side path and not M12 sets G. Its mirrors run at a few nanoamperes
there, and their poles fall near the loop's crossover. The buffer's
closed-loop gain from E to G reads 75 dB instead of about 0 dB, the loop is
unstable at light load, VOUT idles about 40 mV high, the undershoot is
300 mV and the self-test fails. This is open.

A single weak cascode diode (MB2 at 0.42/20 with a boost share into it) was
tried to lower the fold nodes. It brought M5 out of triode but left E where
the low-side path holds it, and the margin at ss_cold fell further, so the
change was taken back. The fix has to give the low-side path a let-go point
well below the no-load E at ss_cold, or sense G instead of E.
