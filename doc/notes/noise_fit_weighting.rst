.. ==============================================================================
.. noise_fit_weighting.rst  noise fit trading the white floor for flicker
.. ==============================================================================

Noise fit trading the white floor for flicker
=============================================

:Met in:  model bench at tt, after the amplifier's current was cut to 14 uA
:Symptom: the model's fit gave a white floor of 1.69 nV/rtHz, a corner of
          32.4 MHz and 1/f noise of 76.7 uV, against 21.6 nV/rtHz, 3.98 MHz
          and 55.3 uV before, and the model's read noise fell to 96.0 uV
          while the noise bench gave 114.7 uV.
:Cause:   the gate-referred spectrum hardly moved. Read from the two runs'
          noise bands, it is 185.9 against 178.3 nV/rtHz at 10 kHz, 30.6
          against 29.2 at 1 MHz and 7.6 against 7.8 at 10 MHz. The fit took
          the points as the noise bench's three bands give them, and the
          bands hold very different point counts, so a few decades set the
          fit and its residual had two near-equal minima.
:Fix:     the fit resamples the spectrum at 20 points a decade before the
          least squares, so every decade weighs the same. On the same two
          spectra it gives 27.9 and 30.7 nV/rtHz, 2.45 and 2.14 MHz, and a
          model read noise of 108.1 and 110.4 uV. On the spectrum of the
          planted fault with the SF at a tenth of its area it gives 185.9 uV
          of 1/f noise, above the 100 uV of row sf_flicker.
