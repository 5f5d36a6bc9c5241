.. ==============================================================================
.. sampled_line_side_run.rst  device line run beside a sampled line
.. ==============================================================================

Device line run beside a sampled line
=====================================

:Met in:  layout/core.py, xcfop and the late-phase inverter (xlp, xln) at
          the end of the upper row
:Symptom: the extracted core showed 0.28 fF from afb to cds_r with xcfop
          placed right of xrp, and 0.21 fF from az_hv_n to cds_r with xlp
          there instead. A Metal3 track that crosses the cds_r line adds
          about 0.1 fF at most.
:Cause:   the Metal2 line that drops from the next device to the channel
          (the source of xcfop, or the gate of xlp) ran 2 to 3 um beside
          the cds_r line of xrp for about 9 um. Such a side run couples
          several times more than a crossing. Since afb is joined to aout
          one level up, the first case also added to aout against cds_r.
:Fix:     xcfop stays left of the sample switches, and the inverter closes
          the row with xln just past the well. xlp and xln share one poly
          gate strap, so az_hv_n drops once, at the far side of xln. afb to
          cds_r is now below 0.001 fF and az_hv_n to cds_r 0.08 fF.
