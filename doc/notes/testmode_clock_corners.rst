.. ==============================================================================
.. testmode_clock_corners.rst  test-mode run spent its time on clock edges
.. ==============================================================================

Test-mode run spent its time on clock edges
===========================================

:Met in:  bench/testmode.sp, first full-length draft
:Symptom: 25 us of the run took 90 s of CPU at tt, and the whole run of
          430 us was heading for more than 20 minutes. In the waits for the
          tester, where nothing in the column moves, ngspice took about 60
          time points in every clock cycle.
:Cause:   the clock reached its adc_bridge through 1 kohm and 10 fF, as the
          other bench inputs do. At each corner of the 1 ns clock edges the
          10 ps node cut the time step to about 1 ps, and ngspice doubles the
          step back to 50 ns only one step at a time.
:Fix:     the test-mode deck drives the clock bridge straight from its pulse
          source. That left about 24 time points a cycle, and the run takes
          9.5 minutes of CPU at tt. The other inputs keep their 1 kohm and
          10 fF, because each of them switches only a few times in a run.
