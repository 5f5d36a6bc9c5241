.. ==============================================================================
.. lvlshift_clear_race.rst  NMOS clear from the detector has no margin
.. ==============================================================================

An NMOS clear driven by the detector has no margin
==================================================

:Met in:  bench/powerup.sp, detector driving an NMOS from out to vss (det on
          its gate) against xmp2
:Symptom: bad_states = 0 at every corner with the drawn sizes, but 12 to 16
          (rst and inj_rst, every bank) at each cold corner with 2 fF more
          on det, and 16 at ss_cold with the stack twice as long.
:Cause:   at ss cold the latch PMOS conduct from about 0.9 V of vdda, and out
          (20 fF) rises ahead of out_n (120 fF). The clear needs det above
          the NMOS threshold to act, and then has to overcome xmp2, which is
          already on.
:Fix:     xps, in series with xmp2 and gated by det, replaces the NMOS clear.
          It blocks as soon as det is within a PMOS threshold of vdda, which
          the stack gives from the start of the ramp, and it fights nothing.
          The power-up state then held with 10 fF more on det at every
          corner run.
