.. ==============================================================================
.. lvlshift_keeper_race.rst  output keeper alone loses the power-up race
.. ==============================================================================

An output keeper alone loses the power-up race
==============================================

:Met in:  bench/powerup.sp, lvlshift with a keeper NMOS on out gated by out_n
          and no detector
:Symptom: bad_states = 32 at tt. Most shifters came up with out high and
          out_n at 0.46 to 0.57 V, where the keeper is half on, so the 1 us
          bank drew 298 nA from vdda.
:Cause:   the latch decides at vdda of 0.5 to 0.7 V, from the charging
          currents of its outputs, before out_n can reach the keeper's
          threshold. The keeper's own gate adds about 3 fF to out_n, so out_n
          lags and out wins. The 100 fF wire on out_n of rst and inj_rst would
          make it lag further.
:Fix:     the decision is taken from det, which only carries its own few fF,
          and the pull-up of the output that must stay low is cut (see
          lvlshift_clear_race). The keeper stays, to hold the state once
          out_n is high.
