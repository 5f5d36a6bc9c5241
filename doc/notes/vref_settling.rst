.. ==============================================================================
.. vref_settling.rst  v_ref does not settle within auto-zero
.. ==============================================================================

v_ref does not settle within auto-zero
======================================

:Met in:  bench/inject.sp at ss_cold, pixel read followed by injection read
:Symptom: aout after auto-zero starts at 2.25 V in the first read and at
          2.45 V in the second, on the same circuit. v_ref reads 2.28 V at
          the start, 2.24 V when az falls in the first read and 2.51 V when
          it falls in the second.
:Cause:   v_ref is the 500 kohm resistor of the 1 uA branch, with no
          capacitor of its own. When az closes, the Cf output plate
          brings in the level that aout held at the end of the previous
          read (2.99 V), and the node settles with a time constant of about
          0.5 us against a 1 us auto-zero.
          Its steady level at ss_cold is also about vdda - 0.7 V, not the
          vdda - 0.45 V of the plan.
:Fix:     the v_ref string now carries 3 uA through 167 kohm, so the node
          settles with about 170 ns against the Cf plate charge. At ss_cold
          v_ref then reads 2.25 V and 2.28 V at the ends of two successive
          auto-zero phases, 30 mV apart where it was 270 mV. Its level at
          ss_cold is still about vdda - 0.75 V, because the rhigh sheet
          resistance is highest there; the transfer bench shows the chain
          linear to its lowest aout of about 0.7 V at that corner.
