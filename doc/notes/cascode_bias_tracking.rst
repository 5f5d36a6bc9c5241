.. ==============================================================================
.. cascode_bias_tracking.rst  M1 left saturation at ff_hot
.. ==============================================================================

M1 left saturation at the fast hot corner
=========================================

:Met in:  bench/loop.sp at ff_hot, first cut of colamp
:Symptom: the loop deck refused its operating point at ff_hot, with M1 0.04 V
          into triode. At ss_cold the cascode M2 kept only 0.1 V at the
          auto-zero level, and close to none at the top of the swing.
:Cause:   the PMOS cascode gate vcp hung a fixed drop below v_ref, first
          through a PMOS diode whose body effect made the drop too large, then
          through a second resistor. Neither tracks the Vsg of M2, which
          falls by more than 0.1 V from ss_cold to ff_hot, so the source of
          M2 (the drain of M1) moved with it.
:Fix:     vcp is taken from a replica of M2 at 1/24 scale in its own well,
          hung 270 kohm below vdda, so the drain of M1 sits near vdda - 0.27 V
          at every corner. M1 keeps 0.05 V of margin at ff_hot and M2 over
          0.15 V at every corner.
