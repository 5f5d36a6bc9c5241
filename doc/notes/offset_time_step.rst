.. ==============================================================================
.. offset_time_step.rst  offset samples that moved with the time step
.. ==============================================================================

Offset samples that moved with the time step
============================================

:Met in:  offset bench, two mismatch samples at tt, run at several steps
:Symptom: the difference between the two samples' column offsets was
          0.32 mV with a 1 ns step, 0.36 mV at 2 ns, 0.09 mV at 4 ns and
          1.41 mV at 10 ns, and the mean moved by up to 3 mV.
:Cause:   ngspice's truncation error tolerance (trtol 7 by default) lets the
          time step grow over the level shifters' edges and the reset
          release, so the charge left on fd depends on the step. The mean
          is common to every sample, but the error differs between samples
          by as much as the spread being measured.
:Fix:     the offset bench sets trtol=1 with a 10 ns print step. Its two
          samples then differ by 0.27 mV, within 0.05 mV of the 1 ns run,
          and a sample takes 52 s at tt against 74 s at a 2 ns step.
