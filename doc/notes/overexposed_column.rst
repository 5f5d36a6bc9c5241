.. ==============================================================================
.. overexposed_column.rst  col below vss on an overexposed pixel
.. ==============================================================================

col below vss on an overexposed pixel
=====================================

:Met in:  design review, overexposed read (fd preset to 0.2 V, 1 nA) followed
          by an injection read, before the clamp
:Symptom: col fell to -0.11 V at tt and -0.15 V at ff_hot, x rose 0.62 V and
          0.75 V above vdda, and the injection read after it came out 0.6 to
          1.2 mV off the same read after a dark read.
:Cause:   with fd near 0 V the follower is off, so nothing holds col against
          the sink until the reset closes. col then steps from below vss to
          the reset level, more than twice the full swing, which drives aout
          into the floor and x above vdda.
:Fix:     the clamp cell holds col at a level taken from a replica pixel on
          a replica sink, and is enabled with row select. With the
          overexposed read at tt, col stays at 1.00 V, x no higher than vdda,
          and the overexposed output is 1.43 times the full-swing output.
