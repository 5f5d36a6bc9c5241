.. ==============================================================================
.. row_end_well_tie.rst  well tie at the ends of the shifter row
.. ==============================================================================

Well tie at the ends of the shifter row
=======================================

:Met in:  layout/core.py, first row of level shifters
:Symptom: NW.e1 (NWell enclosure of an NWell tie, 0.62 um) and TGO.a
          (ThickGateOx extension over Activ, 0.27 um) at the two ends of
          the row, on the vdda tie.
:Cause:   each shifter's vdda tie, NWell and ThickGateOx run the full
          width of the cell so that they join in the row. At the first and
          the last cell the tie then ends flush with its well and oxide.
:Fix:     the top cell adds 1 um of NWell and ThickGateOx past each end
          of the row, over the vdda tie.
