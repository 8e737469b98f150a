Invarail design review
======================

The plan was reviewed before design work began, and a second reading of the
plan and the specification added three more cases. The first whole circuit
was then read as netlists and probed with AC and DC runs of the loop, and the
amplifier's new load-tracking bias, a change of the architecture, was
reviewed again from the specification and the changed plan alone. The table gives each
finding with its failing case, its severity, the fix in the design and the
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
