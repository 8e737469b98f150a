Invarail design review
======================

The plan was reviewed before design work began, and a second reading of the
plan and the specification added three more cases. The first whole circuit
was then read as netlists and probed with AC and DC runs of the loop, and the
amplifier's new load-tracking bias, a change of the architecture, was
reviewed again from the specification and the changed plan alone. The
reworked gate drive was reviewed in the same way before it was drawn, and
the shared review's findings on the drawn core and on the plan of the gate
drive are answered in the two sections after it. The last section holds
a case that the loop bench found at the crossings of the ranges. The table
gives each finding with its failing case, its severity, the fix in the design and the
bench or row that now covers it. Rows are named as in the specification's
table, and benches as in the sign-off configuration. Figures come from
``signoff run signoff/invarail.toml`` in the CI run of 67c9a75, with the
error amplifier, buffer and overshoot network simulated from their
extraction. The figures of the trials in finding 14 and of the crossings in
finding 20 come from the design runs that the design notes describe.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss and 0 C a PMOS follower leaves the pass gate near 1.1 V, so the
       pass device carries under 1 mA at a 2.1 V supply.
     - serious
     - The buffer has a low-side path, a PMOS stage on E (ML5) from a
       ground-referenced follower, which drives the pull-down ML9 beside M14
       as E nears its floor. The pass device is 3 mm.
     - ``dropout`` bench prints G, 0.548 V at ss_cold with 20 mA in the
       pass device, where the ``dropout`` row misses at 253.4 mV and stays
       in the pending list. ``accuracy`` row at 2.1 V and 20 mA.
   * - 2
     - The inner loop through Cc has little margin at 20 mA, and a break at
       SENSE does not show it.
     - serious
     - The loop bench breaks at SENSE and at E and reports both margins.
       Cc is 16 pF and CE 0.65 pF. The lowest margin, 46.6 degrees at
       ss_cold, is on the break at E.
     - ``phase_margin`` row, both breaks.
   * - 3
     - Phase margin dips near 10 uA of load when the amplifier's gain is high.
     - serious
     - The amplifier's gain is 33 to 39 dB, below the plan's 45 to 50 dB,
       and the loop bench sweeps 0, 1, 3, 10, 30 and 100 uA and 1, 2, 5, 10
       and 20 mA.
     - ``phase_margin`` row at every corner.
   * - 4
     - M17 removes well under 1 mV of the overshoot on a 20 mA release.
     - serious
     - The overshoot budget counts M17 as zero. The buffer's pull-up turns the
       pass device off. M17's peak current and the recovery to 10 mV are
       printed.
     - ``overshoot`` row, ``load_step`` figures ``m17_peak_ua`` and
       ``recovery_ms``.
   * - 5
     - A fixed window fails a good part that sits low or stays high after a
       release, and the synchroniser moved the read.
     - serious
     - The window is relative to the held middle tap, a 1 mA bleed clears the
       leftover overshoot, and the sequencer decides two edges after the 16th.
     - ``selftest`` row at every corner, ``window`` bench, ``sequencer_bench``
       row with a good and a slow part of the model at 1 MHz and a good part
       at 100 kHz.
   * - 6
     - The quiescent figure is misread while C_L still charges or discharges.
     - moderate
     - The transient starts at the operating point and the bench fails unless
       C_L times dVOUT/dt is under 5 nA where the figure is taken.
     - ``ground_current`` row, ``quiescent`` figure ``drift_na``.
   * - 7
     - At ff, 70 C and 5 V the pass device leaks more than M17 sinks at no
       load.
     - moderate
     - The buffer pulls G to within 0.1 V of VIN at no load at ff_hot.
     - ``accuracy`` row at ff_hot, no load.
   * - 8
     - Nothing clears the sequencer if TEST_EN is high while VIN ramps.
     - moderate
     - TEST_EN must be low while VIN ramps, and a test starts on its rising
       edge.
     - Icarus reset test in the ``sequencer`` bench, ``sequencer_reset`` row.
       The ``function`` bench keeps TEST_EN low through start-up.
   * - 9
     - The ground-current items add to 1.05 uA, not the total stated.
     - moderate
     - The budget is summed again.
     - ``ground_current`` row.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A wake shortly after a sleep finds E near VIN, so the 0 to 20 mA step
       takes longer and the undershoot grows past 100 mV.
     - serious
     - E is clamped about one Vsg below VIN (MK1 to MK4), and the capacitance
       on E was cut so that E slews faster. The load step bench repeats the
       rising edge 20 us after a release and again about 60 ms later, while
       VOUT is still 15 mV high, and reports every edge.
     - ``undershoot`` row, 94.9 mV worst over the three edges and corners,
       at ff_hot.
   * - 11
     - WIN_OK floats into the always-powered sequencer while TEST_EN is low,
       and a mid-rail input draws tens of microamps.
     - serious
     - An always-powered pull-down (M4) holds WIN_OK low while TEST_EN is
       low.
     - ``quiescent`` bench loads WIN_OK with a kit flip-flop supplied from
       VOUT, ``ground_current`` row, project row ``win_ok_off`` (at most
       100 mV).
   * - 12
     - Half the distance between the trip points cancels any shift of the
       held tap, so charge injection goes unseen.
     - serious
     - The window bench reports the distance from the pre-hold VOUT to each
       trip point as its own half-width, takes the hold through a real
       LOAD_EN edge and prints the hold error.
     - ``window_halfwidth`` row on both trip points, project row
       ``window_hold_error`` (at most 2 mV).

Findings on the first whole circuit
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The amplifier's pole at E stays near 2 to 3 kHz while the crossover
       rises with load, so the margin falls to 31 degrees at 100 uA at tt.
     - serious
     - A load-tracking boost of the folds (24 times BOOST) and the tail
       (12 times), filtered by CB so that its own path through Cc does not
       reach the loop, with Cc at 16 pF and CE at 0.65 pF.
     - ``phase_margin`` row, both breaks, 11 loads, every corner.
   * - 14
     - At ss_cold and light load the low-side path, not M12, holds G, and
       the buffer's gain and pole set a 5.5 degree margin.
     - serious
     - Open. The new amplifier lifts the margin there to 56 degrees, but the
       path still owns G, because ML1 leaves LOW_BIAS near VIN at 2.1 V and
       LOW_SOURCE floats to the no-load G. Five buffers that hold the path
       back were tried. The best still let ML5 overtake M12 from 1 to 2 uA,
       took the ff_hot undershoot to 98 mV and made the loop conditionally
       stable at 3 to 30 uA, so none was kept.
     - ``phase_margin`` row at ss_cold, pending item
       ``buffer_low_side_path``.
   * - 15
     - Mismatch sample 13 sits 61 mV high at FB at ss_cold, a real offset
       from fold sinks and a mirror with four times the pair's gm.
     - serious
     - Fold sinks W=12 L=16 and mirror W=24 L=8. The spread at tt fell from
       17 to 12 mV sigma.
     - ``accuracy`` row, 30 samples at every corner (met with the three
       drawn cells extracted).
   * - 16
     - The accuracy bench printed only the ends of its load sweep.
     - moderate
     - It prints the highest and lowest VOUT over 11 loads from 0 to 20 mA at
       each supply.
     - ``accuracy`` row.
   * - 17
     - Schematics were written from device tables, so every size lived twice.
     - moderate
     - The writer and the tables are deleted, and the .sch files are the
       sources.
     - Reading of ``schematic/``.
   * - 18
     - The loop-wiring test's second case could never fail.
     - moderate
     - A swapped net and an extra port now go through the real comparison
       and must fail it.
     - ``tests/test_loop_split.py``.

Review of the load-tracking bias
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - CB makes the boost arrive 20 to 36 us after a 0 to 20 mA edge, and
       until then M5 runs at its standing current, below what the inner loop
       needs at 20 mA.
     - moderate
     - None yet. The load step bench runs through this window on every
       edge, and the undershoot stays within its limit at every corner. The
       waveform after the edge was not inspected for ringing.
     - ``undershoot`` row, ``load_step`` bench.
   * - 20
     - M16 sees only about 0.1 V of Vsd under MLIMIT, so the sense ratio
       falls as VIN rises, and a hand estimate at 5 V misses the inner-loop
       rule between 1 and 10 mA.
     - moderate
     - None needed in simulation. The loop bench at ff_hot (5 V) reads 56
       degrees or more from 1 to 20 mA, and at ss, 0 C and 5 V 52 degrees or
       more.
     - ``phase_margin`` row at ff_hot, crossings run with
       ``bench/design.toml``.
   * - 21
     - The boost's local loop is strongest between 1 and 5 mA, which the
       load sweep skipped apart from 1 and 5 mA.
     - minor
     - The loop bench now also runs 2 and 10 mA.
     - ``phase_margin`` row.
   * - 22
     - At ss, 0 C and 2.1 V the tail boost lacks headroom at 20 mA, so the
       fold-to-tail ratio rises to 2.5 to 2.9.
     - minor
     - None. The accuracy bench at ss_cold runs 2.1 V and 20 mA over 30
       samples.
     - ``accuracy`` row at ss_cold.

Findings on the drawn core and the gate drive plan
--------------------------------------------------

The shared review of the plan ("Design review of the Invarail plan") added
findings on the drawn core (section "Review of the drawn core", findings 16
to 18) and on the plan of the gate drive (section "Review of the plan for
the gate drive, power-down, wake-up, trim and macro", findings 19 and 23).
They are numbered here as in that review, with an S in front. Figures come
from ``signoff run signoff/invarail.toml`` on the design of 882c7cf, with
the error amplifier, buffer and overshoot network extracted, unless a
finding names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S16
     - At ss_cold E stops near 0.2 V under the boost and G near 0.55 V, so
       the dropout was 253.4 mV. At no load the low-side path set G while
       M12 carried picoamperes.
     - serious
     - The gate drive was reworked (page "Invarail pass gate drive"). ML4
       is 200/0.5 and held on by the 25 nA sink MLS, ML5 is 30/0.5, the
       mirror ML8 to ML9 is 1:120 and short, and MX holds M15 in the triode
       region at low G. The dropout is 223.1 mV at ss_cold, 123.9 mV at tt
       and 98.0 mV at ff_hot, and the buffer's gate floor is 0.275 V at
       ss_cold. At ss_cold the follower now carries 39 % of the pull-down
       at no load and 9 % at 1 uA, so the second half of the finding is met
       only in part.
     - ``dropout`` row, ``gate_floor`` row of ``signoff/buffer.toml``,
       operating-point tables in the design notes, pending row
       ``buffer_low_side_path``.
   * - S17
     - The pass device carried under 1 mA for 4 us after the first
       0 to 20 mA edge, the minimum came 4.7 us after it, and the loop rang
       with a second dip 30 us later.
     - serious
     - M12 is 20/0.7, Cc and CE are halved, and M5 and M6 are 6 um wide.
       The undershoot of the first edge is 76.8 mV at tt, 47.0 mV at
       ss_cold and 79.9 mV at ff_hot, and the worst of the three edges is
       83.8 mV at tt. The first edge settles within 1 % in 33 to 40 us, but
       a second dip of 25 to 41 mV remains, which misses the project's
       target of 5 mV. Its cause is the boost's settling through CB (design
       notes, "Second dip after the first edge").
     - ``undershoot`` row, ``load_step`` figures ``settle_us`` and
       ``second_dip_mv``, crossings table.
   * - S18
     - At a 1 MHz tester clock the hold sampled VOUT while it still
       recovered from the bleed's own 1 mA step.
     - moderate
     - The sequencer bleeds for 256 cycles instead of 64. The slope of VOUT
       over the 10 us before LOAD_EN is at most 0.0008 mV/us after a
       release at 1 MHz, 0.0117 mV/us from an idle output at 1 MHz and
       0.000003 mV/us at 100 kHz.
     - ``hold_slope``, ``hold_slope_idle`` and ``hold_slope_100khz`` rows,
       sequencer bench.
   * - S19
     - At 2.1 V and 20 mA the follower cannot set G, so a rule that it
       always does contradicts the dropout.
     - serious
     - The follower sets G at light load, and the low-side path takes G
       down continuously and monotonically in E below the follower's reach.
       The loop at ss_cold keeps 51.8 degrees or more over the whole load
       sweep, 51.8 degrees at 2 mA and 63.1 degrees at 20 mA, and the
       buffer's peaking is at most 0.22 dB.
     - ``phase_margin`` and ``buffer_peaking`` rows at ss_cold, ``dropout``
       row.
   * - S23
     - 3 mm with G at 0.3 V does not reach 200 mV of dropout.
     - moderate
     - A DC run of the kit's device at ss, 0 C, with 195 mV from VIN to
       VOUT and G at 0.3 V, carries 26.7 mA, so 3 mm reaches 200 mV less
       the 5 mV wiring budget once G reaches 0.3 V. A 3.3 mm device moved
       the schematic dropout at ss_cold only from 221 to 217 mV and cost
       1.6 degrees, so the pass device stays at 3 mm. G sits at 0.50 V at
       the dropout point at ss_cold, not 0.3 V, so the dropout of 223.1 mV
       misses the project's target of 200 mV.
     - ``dropout`` row, which prints G at the dropout point.

Review of the pass gate drive
-----------------------------

Before the new drive was drawn, its plan (the page "Invarail pass gate
drive") was reviewed from the specification and that page alone. The
reviewer ran small ngspice decks of single devices and groups of devices at
the kit's corners, with PB and NB from ideal 50 nA sources, and reasoned
about the start-up. The findings are numbered R1 to R9. Their decks are
not in the repository. The whole-regulator runs that answer them are named
in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 70 C and 5 V the E clamp already conducts at the no-load E,
       so its current becomes an offset, estimated at 60 mV at the output
       for a pass device that carries only the divider's current.
     - must fix before drawing
     - In the whole circuit the pass device also carries M17's standing
       current, E sits at 4.21 V and MK4 carried 1.25 nA (operating point
       of the schematic at ff_hot, a design run). MK3 is now 1/8, which
       raises CLAMP by 78 mV at ff_hot, takes MK4 to 0.31 nA, moves the idle
       VOUT from 1.8077 to 1.8049 V and lowers the ground current at tt.
     - ``accuracy`` row at ff_hot (1.7739 to 1.8215 V over 30 samples),
       ``ground_current`` row (0.908 uA).
   * - R2
     - The reference stack of LOW_SOURCE runs out of headroom at ss, 0 C
       between 2.1 and 2.0 V, and LOW_SOURCE sags by 50 mV.
     - must fix before drawing
     - Confirmed, but the suggested lower stack (ML2 and ML3 at 4/2) took
       the dropout at ss_cold to 819 mV in a trial run, since ML5 then
       needs E below its floor. The stack stays at 1.5/4. The sag is
       included in every dropout figure.
     - ``dropout`` row at ss_cold (223.1 mV), crossings table.
   * - R3
     - At ff, 70 C and 2.1 V the low-side path carries the pull-down from
       light load up, not the follower.
     - should check
     - Confirmed by the operating-point run at ff_hot_low. The follower
       carries 98.5 % at no load and 94 % at 1 uA, but 35 % at 30 uA and
       1.2 % at 1 mA. The case is listed with ``buffer_low_side_path``.
     - ``operating_point`` of ``bench/design.toml`` at ff_hot_low, loop and
       load step in the crossings table.
   * - R4
     - The low-side path puts a pole of 10 to 65 kHz into the loop at ss,
       0 C between no load and 30 uA.
     - should check
     - None needed. The loop bench sweeps 0, 1, 3, 10, 30 and 100 uA and
       1, 2, 5, 10 and 20 mA at ss_cold and keeps 51.8 degrees or more.
     - ``phase_margin`` row at ss_cold.
   * - R5
     - The 1:120 mirror ML8 to ML9 has unequal lengths, so its ratio runs
       from 81 to 424 with G, and ML8 is small enough that mismatch spreads
       the ratio from 57 to 564.
     - should check
     - The loop was run under mismatch at ss_cold. It showed a fault that
       predates this round and lies in the boost mirror, not in ML8 and
       ML9 (design notes, "Margin of the loop under mismatch at
       ss_cold"). A tail of about 75 nA instead of 50 nA, taken for the
       amplifier's input offset, lifted most samples. On the drawn design,
       two of ten extracted samples read 42.2 and 43.8 degrees.
     - ``signoff sim bench/design.toml loop --corner ss_cold --samples
       10``, outside CI, pending row ``loop_mismatch``.
   * - R6
     - During start-up E sits at its floor, the low-side path takes G to
       ground, and VOUT follows VIN with a current limited only by the pass
       device.
     - should check
     - The start-up bench now prints the highest VOUT and the peak supply
       current. VOUT does not overshoot (1.791 V at ss_cold, 1.811 V at
       ff_hot), and the supply peaks at 47.7 mA at ss_cold, 42.7 mA at tt
       and 34.6 mA at ff_hot while the 1 uF output charges. A defined wake-up
       ramp is the subject of the power-down work.
     - ``startup`` row (916.5 us at ss_cold), ``vout_max_v`` and
       ``supply_peak_ma``.
   * - R7
     - MX behaves as intended, 22.5 against 32.6 uA in M15 at ss, 0 C,
       2.1 V and 20 mA.
     - note
     - None.
     - ``dropout`` row.
   * - R8
     - No node floats at no load, and the pass device leaks 1.5 nA at
       ff, 70 C and 5 V.
     - note
     - None.
     - ``accuracy`` row at no load.
   * - R9
     - The plan gave Cc as 8.3 pF and the ratio Cc/C_E as 20. Five units
       give 9.0 pF and the ratio is about 31.
     - note
     - The page "Invarail pass gate drive" now gives 9.0 pF, 0.30 pF and
       31, from an AC run of the kit's MIM model at tt.
     - Reading.

Loop at the crossings
---------------------

The loop bench, run at the crossings of 2.1 and 5.0 V with 0 and 70 C,
found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - tt and ss, 2.1 V, 70 C, 20 mA: 44.8 and 44.4 deg, with the low-side
       path holding G.
     - serious
     - CLS, 0.6 pF on LOW_SOURCE, bypasses ML4's degeneration of ML5.
     - ``crossing_phase_margin`` row at ten crossings.
