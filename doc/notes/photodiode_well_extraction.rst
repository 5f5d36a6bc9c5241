.. ==============================================================================
.. photodiode_well_extraction.rst  photodiode well is not an extracted device
.. ==============================================================================

Photodiode well is not an extracted device
==========================================

:Met in:  layout/pixel3t.py, first extraction of the drawn pixel
:Symptom: the pixel's n-well of 25.03 um2, tied to fd, matched a schematic
          without a diode, and the extracted netlist held only the four MOS
          devices and wiring capacitance (0.82 fF from fd to vss).
:Cause:   the kit's Magic extraction rules name a diode device only for
          dantenna (N+ over p-substrate) and dpantenna (P+ in n-well), both
          marked by a recognition layer. No rule turns an n-well over the
          substrate into ddnwpsub, and neither the netgen setup nor the
          KLayout LVS deck names ddnwpsub. The junction of the well is
          dropped from the extraction, so its area capacitance is not in the
          netlist either.
:Fix:     the photodiode stays a bench model (bench/models.sp, ddnwpsub
          5 x 5 um on fd), and pixel3t keeps three devices. The pixel draws
          the well at its full area and ties it to fd, so the area is
          reserved and the model's junction is not counted twice.
