.. ==============================================================================
.. amp_headroom_rhigh.rst  amplifier margins lost to the rhigh spread
.. ==============================================================================

Amplifier margins lost to the rhigh spread
==========================================

:Met in:  bench/transfer.sp and bench/loop.sp, crossings ss, 3.0 V, -20 C
          and ff, 3.0 V, 85 C
:Symptom: at the slow cold corner M3 kept 68 mV of saturation margin at the
          bottom of the swing. At the fast hot crossing M1 kept 50 mV and M4
          61 mV at the top, and M2 60 mV at the auto-zero level.
:Cause:   v_ref, the M1 drain level and the cascode offset on vcn were each
          a current times an rhigh resistor. rhigh spreads by 25 % over
          process and by -2300 ppm/K, so vdda - v_ref ran from 0.42 V at
          ff, 85 C to 0.74 V at ss, -20 C, a ratio of 1.77, and the top and
          bottom margins could not both be met. The transfer bench also
          probed 0.93 V at the SF gate, the 0.8 V swing plus the dark drop.
          The loop and noise decks held aout at the auto-zero level, which
          the amplify phase never reaches once the Cf plate holds v_ref.
:Fix:     the three resistors are rppd (10 % over process, 170 ppm/K). v_ref
          is 100 kohm at 6 uA, the M1 drain drop 100 kohm at 3 uA, and the
          vcn offset 25 kohm at 10 uA, which costs 17 uW. The transfer bench
          sets its levels from the dark drop so that the probed swing ends
          at 0.8 V, and the loop and noise decks hold aout at mid-swing,
          0.66 V below v_ref. The least margin is then 111 mV at ff, 3.0 V,
          85 C and 150 to 170 mV at tt and ss
          (``signoff sim scripts/crossings.toml transfer loop``).
