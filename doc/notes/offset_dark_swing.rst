.. ==============================================================================
.. offset_dark_swing.rst  offset row dominated by the pixel dark swing
.. ==============================================================================

Offset row dominated by the pixel dark swing
============================================

:Met in:  bench/offset.sp, 30 mismatch samples at tt
:Symptom: offset_sigma reads 5.03 mV against 1 mV. The probed swing of the
          dark read (fd at the reset sample minus fd at the signal sample)
          has a sigma of 2.82 mV across the same samples.
:Cause:   in delta double sampling fd floats at the signal sample and is
          driven at the reset sample, so the charge that the SF and select
          couple onto fd at row select stays in the CDS output. That charge
          depends on their threshold mismatch. After the typical gain
          (1.6665) times the probed swing is taken off each sample, the
          rest has a sigma of 0.47 mV. With a leak-free capacitor in place
          of the photodiode the figure is 3.61 mV and the swing sigma
          2.02 mV, so the photodiode leakage adds to it but does not cause it.
:Fix:     not decided. The spread is pixel fixed-pattern noise at the SF
          gate, not column offset. Either the row judges the column alone
          (CDS output less gain times probed swing, which needs the gain in
          the same run), or the pixel reduces the select kick, for example
          with a larger fd capacitance against the SF gate-source
          capacitance.
