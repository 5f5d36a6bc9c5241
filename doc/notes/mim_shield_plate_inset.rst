.. ==============================================================================
.. mim_shield_plate_inset.rst  shield between cmim units short of TM1.b
.. ==============================================================================

Shield between cmim units short of TM1.b
========================================

:Met in:  layout/core.py, vss cross between the Cs and Cr units
:Symptom: 8 of TM1.b (TopMetal1 space or notch, 1.64 um) along both sides
          of the vertical shield strip, which stood 1.635 um from the top
          plates.
:Cause:   the MIM gap was sized for top plates 0.3 um inside the MIM. On
          the 18.23 um unit the cmim PCell draws its TopMetal1 0.295 um
          inside, so each plate lay 5 nm nearer the strip than planned.
:Fix:     PLATE_INSET is 0.295 um, as the PCell draws it, and CAP_GAP_X is
          derived from TM1.a, TM1.b and that inset (4.33 um). The strip now
          lies exactly TM1.b from the plates on either side.
