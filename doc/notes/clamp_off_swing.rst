.. ==============================================================================
.. clamp_off_swing.rst  clamp INL judged against reads of another swing
.. ==============================================================================

Clamp INL judged against reads of another swing
===============================================

:Met in:  transfer bench, clamp_inl row, once the clamp held col at rest
:Symptom: at tt the INL with the clamp and with the clamp device scaled to
          nothing differed by 0.0097 % FS, against 0.01, although the clamp
          drew under 1 nA at every level. Every read without the clamp had
          an 18 mV smaller swing (7 mV at ss_cold, 32 mV at ff_hot).
:Cause:   without the clamp col rests at 0 V, so the select step is larger
          and lifts fd further through the follower before the signal
          sample. The nine reads without the clamp therefore sat further up
          the transfer curve, and its bow gave them another INL. Taken at
          the same swings (a cubic through the reads with the clamp), the
          reads without it differed by a constant 1.35 mV within 0.05 mV.
:Fix:     the loop without the clamp first reads the top level, measures
          that lift and presets every level lower by it. The two loops'
          swings now agree within 1.3 mV, which is a linear error that the
          fitted line takes up, and the bench prints the lift and the
          remaining swing error.
