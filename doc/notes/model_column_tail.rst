.. ==============================================================================
.. model_column_tail.rst  model off the chain by a 2 mV offset
.. ==============================================================================

Model off the chain by a 2 mV offset
====================================

:Met in:  the model bench at tt, first fit
:Symptom: the model missed the nine-level chain run by 1.8 to 2.3 mV at
          every level, against a 2 mV row, with the slope right to 0.05 %.
          The core block then ran from an ideal bias (10 uA into a diode
          stack, as bench/core_gain.sp) with the column driven through
          20 kohm, and the follower was its DC sweep.
:Cause:   two effects of the chain that the blocks left out. The core's
          v_ref sat 39 mV higher on the ideal bias, which moves the charge
          that the shs and shr gates leave on Cs and Cr. And in the chain
          the column line is still 2.2 mV below its DC level at the signal
          sample: the select step (col from 0 V to its level) and the
          amplifier's own steps couple into vbn, which the sink and the
          amplifier share, and vbn recovers over about 1 us, so the sink
          current and with it col are still off.
:Fix:     the core block (model/decks/coreread.sp) carries the real sink on
          the column line, whose current and vbn then move as in the chain,
          and drives the column through the follower's own output
          resistance (16.4 kohm at tt, from model/decks/rout.sp). The
          follower's shape stays the DC sweep of bench/pixelsweep.sp. The
          model now agrees within 0.96 mV, and its offset of 3.1 mV at zero
          swing is this settling tail.
