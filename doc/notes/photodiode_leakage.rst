.. ==============================================================================
.. photodiode_leakage.rst  bench photodiode leaks nanoamperes
.. ==============================================================================

Bench photodiode leaks nanoamperes
==================================

:Met in:  bench/inject.sp at ff_hot, bench/offset.sp
:Symptom: with iph = 0, fd falls by tens of mV per us while it floats.
          At ff_hot the pixel-path gain came out 0.44 % above the
          injection-path gain over the same gate range, against 0.005 %
          with a plain 15 fF capacitor in place of the diode.
:Cause:   the kit's dantenna at 3.3 V reverse bias leaks 0.14 nA at
          -20 C, 0.48 nA at 27 C and 1.44 nA at 85 C. The current is the
          same for 4 x 4 um and 8 x 8 um, so it does not follow the drawn
          area. It comes from the soft breakdown term of the area diode
          (bv 11.64 V, nbv 48.9). With the plain capacitor in its place the
          dark swing at tt falls from 204 mV to 104 mV. The droop keeps col
          moving during the amplify phase, so aout climbs toward vdda before
          the signal sample, where the hot corner has the least headroom.
:Fix:     the bench photodiode is now the kit's n-well/p-substrate diode
          (ddnwpsub, 5 x 5 um), the usual photodiode of a 3T pixel. It leaks
          13 to 16 pA from -20 C to 85 C at 3.3 V, so fd moves about 1 mV
          per us while it floats, and the two gain paths agree at every
          corner.
