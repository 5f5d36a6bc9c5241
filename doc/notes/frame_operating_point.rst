.. ==============================================================================
.. frame_operating_point.rst  frame bench operating point at ff_hot
.. ==============================================================================

Frame bench operating point failed at ff_hot
============================================

:Met in:  bench/frame.sp at ff_hot, whole sign-off run
:Symptom: the run stopped with "Transient op failed, timestep too small" at
          ff_hot, after a change of the bypass switch in csink. At the other
          corners the operating point was found only by ngspice's transient
          fallback.
:Cause:   the operating point has to settle ten level-shifter latches, the
          held vbn line and the co-simulated sequencer at once, with no
          defined state for the latches.
:Fix:     the frame bench starts from 0 V on every node (uic) and ramps vddl,
          then vdda, as at power-up. The logic reset then sets every latch,
          and the run has no operating point to find.
