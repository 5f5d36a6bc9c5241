.. ==============================================================================
.. ic_lost_on_failed_op.rst  .ic dropped when the operating point fails
.. ==============================================================================

.ic is dropped when the operating point fails
=============================================

:Met in:  bench/offset.sp, first draft, 30 mismatch samples at tt
:Symptom: the dark CDS output came out in two groups, near 340 mV in
          10 samples and near 855 mV in 20. In the second group the
          initial transient solution had fd at 2.98 V, not the 3.3 V that
          ``.ic v(fd) = {vdd}`` asked for.
:Cause:   in those samples the operating point failed (gmin and source
          stepping), and ngspice fell back to a transient operating point
          that does not keep the .ic on a floating node. The log only
          shows the stepping warnings.
:Fix:     hold fd at its level with a bench switch (``sw``, 1 kohm on,
          1e15 ohm off) that opens at 0.1 us, before the read. The transfer
          and inject benches do so, and the offset bench holds fd through
          the pixel reset. With fd driven the operating point converged in
          every sample.
