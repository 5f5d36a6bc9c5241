.. ==============================================================================
.. injrow_gate_order.rst  injection gate wired with terminals swapped
.. ==============================================================================

Injection gate wired with its terminals swapped
===============================================

:Met in:  bench/noise.sp, injection path, first draft
:Symptom: the gain from the tester pin to aout was 0.0003, and the injection
          SF gate sat at 1.14 V with the tester at 3.0 V.
:Cause:   the transmission gate devices were written with the SF gate node in
          the gate position and the control line in the source position. The
          kit's MOS subcircuits take d g s b.
:Fix:     the gate devices were rewritten as d = tp, g = tg or tg_n,
          s = the SF gate. The noise bench now prints the gain from the tester
          pin beside the injection-path noise, so a dead path shows at once.
