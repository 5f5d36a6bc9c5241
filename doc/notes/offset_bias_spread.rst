.. ==============================================================================
.. offset_bias_spread.rst  column offset set by the per-column bias chain
.. ==============================================================================

Column offset set by the per-column bias chain
==============================================

:Met in:  bench/offset.sp, dark reads of two rows as the sequencer runs
          them, 10 mismatch samples at tt, schematic csink
:Symptom: the column offset (mean of the two rows' CDS outputs) had a sigma
          of 5.79 mV against 1 mV. vbn had a sigma of 11.2 mV, and the dark
          swing at the SF gate 3.5 mV.
:Cause:   every column made its own vbn from a 1 uA bench current through
          three mirror pairs (the 1u/8u input diode and its copy, the 2u/1u
          PMOS diode and its x10 mirror, the reference diode). The PMOS pair
          dominates, because it runs at a higher gm/I than the reference
          diode. The dark swing follows the sink current, so the spread of
          vbn repeats down every row of the column. Growing the pairs was
          ruled out by the wake rows. The PMOS gates, for example, must be
          pulled from vdda by 1 uA after every release, and a pair large
          enough for the budget would take microseconds.
:Fix:     vbn and vcn are ports of the column and are tied across the array,
          so the columns' bias chains act as one reference. Every column
          keeps its own share of the chain, so current, refresh and the
          ready line scale with the column count, and wake, power and the
          1 s wake stay as they were. Only the sink's own threshold differs
          from column to column.
:Attempts: the offset row at tt, in the order tried. (1) The per-column
          chain: 5.79 mV on 10 samples. (2) Tied lines, with the rest of the
          array as one merged group of 63 columns: 1.01 mV, where the single
          draw of a merged instance sets a floor near 1.4 mV of vbn. (3) One
          group of 127 with the clamp: 1.12 mV. (4) Eight groups of 16, each
          its own draw, whose column lines follow the column under test, so
          that the shared lines take every column's kick at select: 1.105 mV
          on 30 samples (vbn 1.03 mV sigma). Held at a fixed column level,
          the same eight groups read about 0.2 to 0.5 mV on two samples a
          corner, but they dilute the select kick that every column gives
          the shared lines (failure note "The shared bias lines kicked at
          every select"). The row stays open with the figure of the CI run,
          for the cause that note gives.
