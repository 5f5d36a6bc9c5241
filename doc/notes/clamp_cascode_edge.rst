.. ==============================================================================
.. clamp_cascode_edge.rst  clamp level under the sink cascode's edge
.. ==============================================================================

Clamp level under the sink cascode's edge at ss
===============================================

:Met in:  DC sweeps of the clamp with pixel and sink at ss, 3.0 V, -20 C and
          85 C, first cut of the clamp
:Symptom: the first cut held col at 0.51 V (-20 C) and 0.59 V (85 C), about
          0.45 V under the lowest full-swing col. The sink current only falls
          by 1 % near 0.37 V and 0.45 V, but the cascode's drain-source
          voltage reaches its saturation voltage at 0.62 V and 0.70 V.
:Cause:   the clamp level was set by the 1 % current point alone. The
          cascode sits at 125 mV of Vdsat on a 0.5 V source, so it leaves
          saturation well before the current shows it, and every overexposed
          read would have pulled its drain into triode.
:Fix:     the replica drop went from 300 kohm to 100 kohm and the clamp
          device from 80 um to 160 um, so it stays in weak inversion at the
          sink current. The clamp now sits about 0.25 V under the lowest
          full-swing col at ss and 3.0 V. The margin to the cascode edge is
          held at 50 mV by its own row at both temperature ends.
