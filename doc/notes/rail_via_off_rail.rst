.. ==============================================================================
.. rail_via_off_rail.rst  vdda track joined beside its rail
.. ==============================================================================

vdda track joined beside its rail
=================================

:Met in:  layout/core.py, amplifier and sampler
:Symptom: LVS found one rhigh where the schematic has two, and the port
          vdda lacked both resistor ends.
:Cause:   the via from the vdda rail down to the channel's vdda track was
          placed between the wells of M2 and M1, where the rail does not
          reach. The two resistor ends met only each other, so the
          resistors were merged in series.
:Fix:     the via now sits 0.25 um inside the rail's left end.
