.. ==============================================================================
.. via_pad_notch.rst  via pad beside a narrower strap leaves a notch
.. ==============================================================================

Via pad beside a narrower strap leaves a notch
==============================================

:Met in:  layout/core.py, drain vias of the single-finger devices
:Symptom: M1.b (Metal1 space or notch, 0.18 um) at the drain straps of
          xdcp, xcasb and xmrb.
:Cause:   the drain straps were 0.3 um tall and the via pads 0.38 um
          square. Where a pad sat 0.01 um in from the end of a strap, the
          two shapes left a 0.01 um notch.
:Fix:     every source and drain strap is now 0.38 um tall, the height of
          a via pad, and the via of a lone drain lies on its strap.
