.. ==============================================================================
.. bias_bench_compliance.rst  clamp bench bias with no compliance limit
.. ==============================================================================

Clamp bench bias with no compliance limit
=========================================

:Met in:  bench/clamp_level.sp, 30 mismatch samples at tt
:Symptom: one sample settled with vbn at -3706 V and col - nr at -471 mV,
          while the three corners without draws were met.
:Cause:   the bench fed the ten-unit reference diode from an ideal 10 uA
          source, which holds its current at any node voltage, so the
          operating-point search could leave vbn far below vss.
:Fix:     the bench takes its 10 uA from biassrc of bench/models.sp, which
          stops at its compliance limit. All 90 samples at the three corners
          then converged, with col - nr within -2.5 to +2.0 mV.
