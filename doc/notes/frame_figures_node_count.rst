.. ==============================================================================
.. frame_figures_node_count.rst  frame figures move with the node count
.. ==============================================================================

Frame figures move with the node count
======================================

:Met in:  bench/frame.sp, after the sequencer's vectors grew to five inputs
          and fifteen outputs
:Symptom: at tt the gain went from 1.64056 to 1.64054, cds_pixel_mv from
          1095.33 to 1095.19 and x_above_vdda_v from 0.01758 to 0.01773,
          although frame mode was unchanged cycle for cycle in Icarus and
          every figure of the sequence bench stayed the same.
:Cause:   the added bridge nodes change the sparse matrix and with it the
          time-step sequence (18482 time points before, 18521 after). One
          unconnected node of 1 kohm and 10 fF added to the old deck, with
          the old sequencer, moved the same figures by the same order
          (1.64054, 1095.28, 0.01766).
:Fix:     none needed in the design. A figure of the frame bench is read to
          about 1e-4 of its value, or 0.2 mV on cds_pixel_mv.
