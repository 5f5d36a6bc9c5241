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
          from column to column. The offset bench ties the column to 128
          others in eight groups (csink with ncol = 16), and reads 1.01 mV
          with 63 others in one group, where the single draw of channel
          length of a merged instance sets a floor near 1.4 mV of vbn.
