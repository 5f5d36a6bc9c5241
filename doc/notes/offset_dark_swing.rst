.. ==============================================================================
.. offset_dark_swing.rst  offset row dominated by the pixel dark swing
.. ==============================================================================

Offset row dominated by the pixel dark swing
============================================

:Met in:  bench/offset.sp, 30 mismatch samples at tt
:Symptom: offset_sigma reads 5.21 mV against 1 mV. The probed swing of the
          dark read (fd at the reset sample minus fd at the signal sample)
          has a sigma of 2.90 mV across the same samples.
:Cause:   in delta double sampling fd floats at the signal sample and is
          driven at the reset sample, so the charge that the SF couples
          onto fd at row select stays in the CDS output. That charge
          follows the level the SF source settles to, and so the sink
          current. Across the samples the dark swing tracks vbn with a
          correlation of 0.98, and vbn has a sigma of 8.6 mV. With the
          0.5 x 2 um input mirror that csink had for a while, the figure
          was 8.70 mV. After the typical gain (1.667) times the probed
          swing is taken off each sample, the rest has a sigma of 0.52 mV.
          With a leak-free 15 fF capacitor in place of the photodiode the
          figure is 3.76 mV and the swing sigma 2.07 mV, so the photodiode
          leakage adds to it but does not cause it.
:Fix:     the offset read now holds the pixel reset closed through both
          samples, so fd sits at vdda for both and the swing is exactly
          zero. The CDS output is then the column's own offset, and the 30
          samples give a sigma of 0.26 mV at tt. The charge that row select
          leaves on a floating fd is pixel fixed-pattern noise; it shows in
          the probed swing of the transfer and frame benches, which take
          their gains as slopes.
