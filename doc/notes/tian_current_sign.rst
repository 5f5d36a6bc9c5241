.. ==============================================================================
.. tian_current_sign.rst  sign of the current return ratio
.. ==============================================================================

Sign of the current return ratio in the Tian probe
==================================================

:Met in:  bench/loop.sp, first draft
:Symptom: the phase margins read 257 and 262 degrees, and the phase of the
          loop gain rose above zero past a few MHz.
:Cause:   the current return ratio was taken as i/(1 + i) with i the probe
          source current. With the probe from the amplifier side to the
          feedback side and the current injected into the feedback side,
          the current leaving the amplifier side is i and the current into
          the feedback side is i + 1, so the ratio is -i/(1 + i). A unilateral
          test loop hides the error, because the current ratio hardly matters
          there.
:Fix:     the ratio is -i/(1 + i), in bench/measure.sp. The measurement test
          holds it to a bilateral loop of known gain 5, where the wrong sign
          gives 61.
