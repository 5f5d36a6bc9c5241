.. ==============================================================================
.. control_meas_params.rst  deck parameters in .control meas lines
.. ==============================================================================

Deck parameters in .control meas lines
======================================

:Met in:  bench/lvlshift.sp
:Symptom: every ``meas tran ... when v(out)=hv`` failed with
          ``Cannot evaluate hv``, and the delay figures came out empty,
          while the current averages worked.
:Cause:   ``{vdd}`` is not expanded inside .control, so ``let hv = {vdd}/2``
          made no usable vector, and meas takes no vector name as its level.
:Fix:     save the supply nodes, take the level from them
          (``let hv = v(vdda)[0]/2``) and pass it as a number with ``$&hv``.
