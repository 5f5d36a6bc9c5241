.. ==============================================================================
.. testmode_probed_swing.rst  the probed gate swing hides an early read
.. ==============================================================================

The probed gate swing hides an early read
=========================================

:Met in:  bench/testmode.sp, run with a sequencer whose wait ignores ready
:Symptom: with the tester still 82 to 187 mV from its level at the signal
          sample, max_dev_mv rose only from 0.36 mV to 0.96 mV at tt.
:Cause:   the fit takes the gate swing as probed at the injection SF gate,
          and that swing follows the tester wherever it is, so an early read
          still lies close to the line. Only the lag of the sampled output
          behind the moving gate shows as deviation.
:Fix:     the line is taken over the levels that the tester sets, as a
          production tester sees them, so an early read falls off it. The
          deck also prints source_error_mv, the tester source's distance
          from its target at each first signal sample (0.42 mV with the
          wait, 187 mV without), and gain_probed over the probed swing.
