.. ==============================================================================
.. meas_at_stop_time.rst  a measure at the stop time finds nothing
.. ==============================================================================

A measure at the stop time finds nothing
========================================

:Met in:  bench/injrow_gate.sp, first draft
:Symptom: every corner reported that the measures of the gate levels found
          nothing, so the row had no value.
:Cause:   the transient stopped at the time given to ``meas ... find at=``,
          and ngspice does not interpolate at the last point.
:Fix:     the transient runs 50 ns past the last measured time.
