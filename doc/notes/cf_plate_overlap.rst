.. ==============================================================================
.. cf_plate_overlap.rst  Cf plate switches overlapping at auto-zero end
.. ==============================================================================

Cf plate switches overlapping at the end of auto-zero
=====================================================

:Met in:  make crossings, transfer bench at ff and sf, 85 C, extracted core
:Symptom: amp_saturation read 0.060 to 0.062 V against 0.1 V at the fast and
          sf crossings at 85 C, with M2 the tightest device at the top of the
          swing. After auto-zero aout started 70 mV above v_ref, where the
          schematic had 30 mV.
:Cause:   xcfop, which joins the Cf output plate to the output, was gated by
          az_hv. The shifter pulls az_hv down at once but lifts az_hv_n slowly
          through its latch, so xcfop closed before xaz and xcfr opened. For
          10 to 20 ns the output, still at the auto-zero level, drove v_ref
          through xcfop and xcfr, and x took its charge from the raised v_ref
          when xaz opened. At 85 C on the fast side the auto-zero level lies
          only 0.47 V below vdda, so the raised start ate the M2 margin, and
          the extracted wiring on v_ref made the kick longer.
:Fix:     xcfop is gated by azl, made from az_hv_n by a skewed inverter
          (strong 2/0.45 um PMOS, weak 0.5/2 um NMOS) whose threshold lies
          above the turn-off point of xaz, so the plate joins the output only
          after x is floating. aout now starts 10 mV below v_ref at ff, 3.0 V,
          85 C, and the top margin there is 0.130 V in the schematic. The
          layout also puts a vss line between v_ref and shr_hv_n, which were
          coupled by 19 fF.
