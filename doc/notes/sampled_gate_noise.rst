.. ==============================================================================
.. sampled_gate_noise.rst  sampling gate noise counted twice
.. ==============================================================================

Sampling gate noise counted twice
=================================

:Met in:  bench/noise.sp, once the integration reached 100 GHz
:Symptom: the read noise rose from 154 uV to 364 uV at tt when the upper
          frequency of the integral was raised from 300 MHz to 100 GHz.
:Cause:   the aout spectrum has a floor of 5 to 8 nV/rtHz up to a few GHz.
          It is the thermal noise of the closed shs gate, which aout sees
          through Cs above the gate's corner. That noise is what the sampled
          kT/C of Cs already stands for, so integrating it at aout counts it
          a second time, and a finite upper limit only hides part of it.
:Fix:     the bench takes the spectrum at cds_s, which is aout as the
          sampling network passes it, less the share of the two shs gate
          devices, and adds the calculated 2 kT/C. The weight is sampled at
          ten points a period up to 101 MHz and taken at its mean of 2 above.
          The measurement test holds the scheme to an RC case with a known
          2 kT/C.
