.. ==============================================================================
.. lvlshift_pull_ratio_supply.rst  pull_ratio took detector current as latch
.. ==============================================================================

pull_ratio counted the detector's current as latch current
==========================================================

:Met in:  bench/lvlshift.sp, first detector version, ss_cold at 3.6 V
:Symptom: pull_ratio read 4.53, below the 4.96 of the shifter without the
          detector, though the pull-down and the latch PMOS were unchanged.
:Cause:   the latch PMOS current was taken as the contention copy's vdda
          current less that of the held output. The detector stack conducts
          in that copy, since both outputs are below vdda, and its current
          was counted as latch current.
:Fix:     the pull-down current is taken from a second copy whose latch runs
          on vdd/2, where the latch PMOS has no drain-source voltage, and the
          latch PMOS current is the difference of the two held-source
          currents. On the shifter without the detector both methods give
          4.9565 at ss_cold and 9.5227 at tt, both at 3.6 V.
