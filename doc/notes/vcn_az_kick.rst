.. ==============================================================================
.. vcn_az_kick.rst  vcn kicked as aout returns to auto-zero
.. ==============================================================================

vcn kicked as aout returns to auto-zero
=======================================

:Met in:  frame bench, vcn_kick_az and vcn_kick rows, at tt, ss_cold and
          ff_hot
:Symptom: vcn moves 56, 57 and 75 mV in the 10 ns after each select opens,
          against the 30 mV budget, and settles within about 50 ns. At the
          select closing it moves 8 to 34 mV, the most at ss_cold.
:Cause:   az now closes as the select opens, so aout steps from the held
          reset level back to the auto-zero level within a few ns. The step
          is the read's own output, 0.86 V for the frame's pixel and up to
          1.3 V at full swing. It reaches vcn through the overlap
          capacitance of the cascode M3, and vcn, the gates of every
          cascode of the column (about 0.4 pF), is driven from about
          46 kohm. The frame run at tt with az driven from a source that
          keeps it open through the select's opening (and closes it at the
          next read, as before) gave 6.2 mV at that edge against 56 mV. At
          the select closing col steps from its rest level up to the pixel's
          level, and ss_cold has the largest step. No run has yet separated
          the path of that kick.
:Tried:   three ways of holding vcn, each in the frame and wake benches.
          1 pF from vcn to vss in csink: 12 mV at tt, but wake 656 ns and
          startup 782 ns at tt (189 ns and 630 ns without it). 0.5 pF:
          27.8 mV at ff_hot and 15.1 mV at ss_cold, but the 1 s wake took
          1753 ns at ff_hot against its 1000 ns row. 1 pF behind a switch
          that opens in power-down, so that it keeps its charge: 23.3 mV at
          tt, but the 1 s wake at tt and 85 C took 1573 ns, because the held
          plate droops 113 mV in 1 s. Each capacitor slows vcn's own
          settling after the release through the same 46 kohm.
:Status:  no hold is built. The kick at a select's opening comes after both
          samples of the read and has settled 1.4 us before the next one,
          and no read figure moves with it. Both rows stand in
          signoff/pending with their best figures. A vcn line driven from a
          lower impedance, or a hold charged before the release, would meet
          them without the wake.
