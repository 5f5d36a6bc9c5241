.. ==============================================================================
.. model_rest_level.rst  model core reads from a column at 0 V
.. ==============================================================================

Model core reads from a column at 0 V
=====================================

:Met in:  model bench at tt, once the clamp held col at its rest level
:Symptom: model_agreement read 2.24 mV against 2 mV, an offset of 1.5 to
          2.2 mV over the whole swing, where it had read 0.97 mV.
:Cause:   the core reads that the model fits its offset to stepped col up
          from 0 V at select, as the column did while the clamp was enabled
          with select only. The column now rests at the clamp level, so the
          select step and its kick on vbn are smaller, and the chain read
          about 2 mV lower than the fitted offset. The transfer bench's
          reads with the clamp scaled to nothing, whose col falls to 0 V
          between reads, read 1.4 mV higher at the same swing.
:Fix:     the core read of the model bench carries the clamp on col, and its
          column source joins col through a switch at select, so col rests
          at the clamp level before the read as in the column. The model
          bench then gives 0.99 mV at tt.
