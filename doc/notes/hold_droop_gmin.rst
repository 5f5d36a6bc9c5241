.. ==============================================================================
.. hold_droop_gmin.rst  held vbn drained by the simulator's gmin
.. ==============================================================================

Held vbn drained by the simulator's gmin
========================================

:Met in:  bench/wake.sp, 1 s hold, crossing ss, 3.6 V, -20 C
:Symptom: vbn_droop_1s_mv read 1017 mV, so vbn fell to 0.03 V in 1 s in
          the cold, while the same crossing at 3.0 V drooped 2 mV and the
          hot crossings about 50 mV.
:Cause:   a 0 V source in series with the hold switch showed 1.05 pA at
          1.05 V out of vbn, exactly 1e-12 S. That is ngspice's default
          gmin across the device junctions, which this operating point
          kept, and no physical leakage at -20 C.
:Fix:     bench/wake.sp sets gmin to 1e-15 S, below every junction leakage
          of the held line at 85 C. The droop at that crossing is then
          1.9 mV in 1 s and the leakage at 85 C is unchanged (about 46 mV
          in 1 s at ss and 346 mV at ff).
