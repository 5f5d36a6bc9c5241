.. ==============================================================================
.. lvlshift_powerup_state.rst  level shifters come up at random without vddl
.. ==============================================================================

Level shifters come up at random without vddl
=============================================

:Met in:  bench/powerup.sp, with the shifter that had no power-up detector
:Symptom: after a vdda ramp with vddl at 0 V, bad_states was 30 of 40 at tt,
          ss_cold and sf_cold (3.6 V), and 20 to 22 at ff_hot and fs_hot.
          pd_hv and inj_tg_hv both sat at vdda at tt, so the injection gate
          tied the tester pin to the pixel; at ff_hot pd_hv was 0.03 V, so
          power-down was released.
:Cause:   without vddl both pull-downs are off and the latch is two PMOS with
          nothing to pull either output down. Both outputs follow vdda, or
          one wins by its load and the leakage of the corner.
:Fix:     a detector (xpa, xpb, xnv) lifts det while both outputs are low,
          xps then cuts the pull-up of the output that must stay low, and the
          keeper xmk holds it once the other output is high. The pd shifter
          is lvlshift_set, which comes up with pd_hv high. bad_states is 0 at
          every corner and crossing run, with 20 mismatch samples at five of
          them.
