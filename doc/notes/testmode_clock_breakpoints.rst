.. ==============================================================================
.. testmode_clock_breakpoints.rst  test-mode run spent its time on clock breakpoints
.. ==============================================================================

Test-mode run spent its time on clock breakpoints
=================================================

:Met in:  bench/testmode.sp, the eight-level run of 430 us
:Symptom: the run took 901 s of CPU on one thread (583 s on the CI host) and
          was the critical path of CI. It stored 132313 time points, about
          31 a clock cycle, nearly all of them in the waits for the tester
          where nothing in the column moves.
:Cause:   every corner of the pulse clock is a breakpoint. After each one
          ngspice cuts the step to a tenth of the last step and cuts the
          integration order, then doubles the step back one point at a
          time, so each of the four corners a cycle cost several points.
          A clock made of XSPICE events instead stops d_cosim with a time
          reversal (see the note on d_cosim and gate clocks).
:Fix:     the clock is a 10 MHz sine, which has no breakpoints, with a
          maximum step of 10 ns so that the bridge sees every edge within
          10 ns. The same eight-level run then took 56239 points and 519 s,
          with every CDS output within 0.04 mV and source_error_mv within
          0.001 mV of the pulse-clock run. The deck was then split into
          seven parts, one a level change, which signoff runs in parallel.
