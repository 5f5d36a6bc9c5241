.. ==============================================================================
.. cmim_topmetal_inset.rst  cmim top plate stops inside the MIM
.. ==============================================================================

cmim top plate stops inside the MIM
===================================

:Met in:  layout/core.py, first capacitor arrays
:Symptom: the kit's DRC reported 48 of MIM.e (TopMetal1 space to MIM) and
          48 of TM1.b (TopMetal1 space) at every bridge between dummy
          units and at the top-plate tabs.
:Cause:   for units of 18.23 and 25.8 um the cmim PCell draws its
          TopMetal1 about 0.3 um inside the MIM edge (0.295 um on the
          18.23 um unit, and 0.02 um outside on a 5 um unit). A bridge drawn
          from MIM edge to MIM edge left a slot of that width to the plate
          and met the MIM edge head on.
:Fix:     bridges and tabs reach 1 um into each unit, so they join the
          plate's TopMetal1 and cross the MIM edge square.
