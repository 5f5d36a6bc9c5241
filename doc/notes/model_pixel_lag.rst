.. ==============================================================================
.. model_pixel_lag.rst  model at its limit after the amplifier current cut
.. ==============================================================================

Model at its limit after the amplifier current cut
==================================================

:Met in:  the model bench at tt, after the amplifier stage went from 24 to
          14 uA and the sink and the clamp were drawn
:Symptom: the model missed the chain by 2.01 mV at the smallest swing,
          against the 2 mV of row model_agreement, with 0.96 mV at the
          largest. At 24 uA it had missed by 0.99 mV.
:Cause:   in the chain col keeps moving after auto-zero opens. From az
          opening to the end of shs col rose 1.31 mV and the floating fd
          0.46 mV in a chain read at tt, against 0.43 mV of col in a read of
          the core block, whose column was driven from a source through the
          follower's output resistance (runs on a copy of commit de40f63).
          The amplifier doubles the difference into the signal sample, and
          the model, which maps the swing through the follower's DC sweep,
          did not see it.
:Fix:     the core block reads a pixel on the column line, from fd preset
          below vdda, and the model fits the core against the pixel's gate
          swing mapped through the DC sweep, so that col's lag lands in the
          core's offset as in a read. The resistance deck went. The model
          agrees within 0.34 mV at tt. The noise fit was mended at the same
          time (failure note "Noise fit trading the white floor for
          flicker").
