.. ==============================================================================
.. pixel_fpn_row_drivers.rst  pixel spread on ideal row drivers
.. ==============================================================================

Pixel spread on ideal row drivers
=================================

:Met in:  the first cut of bench/pixel_fpn.sp, 30 mismatch samples at ff_hot
:Symptom: 2.15 mV sigma at the SF gate against 1 mV, with 0.54 mV at tt and
          0.48 mV at ss_cold. The second pixel read about 16 mV more dark
          signal than the first, and its spread was larger.
:Cause:   the row lines were vdda-level sources through 1 kohm with 2 ns
          edges. A reset release that fast leaves the reset device's channel
          charge on fd, which then sits about 40 mV above vdda, and col
          lifts the waiting pixel's fd by a further 35 mV while the first
          pixel is read. The reset PMOS then conducts from fd back to vdda at
          a rate set by its own threshold, which at ff and 85 C empties
          13 mV of fd in 10 us. A run with the reset line 0.3 V above vdda
          cut that fall to 0.12 mV, and a run with the reset device 1 um
          long (more channel charge) raised the spread to 2.11 mV.
:Fix:     the bench drives its rows through the core's level shifters, as
          the column does, and carries the clamp, so that col rests at the
          clamp level between reads. The shifter releases the reset slowly,
          fd then sits 7.5 mV above vdda at ff_hot, and the spread is
          0.60 mV. The dark_hold row bounds the fall of an unselected pixel
          at ff_hot, so a faster release or a leakier reset device shows.
