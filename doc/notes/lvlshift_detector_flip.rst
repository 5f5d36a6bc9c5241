.. ==============================================================================
.. lvlshift_detector_flip.rst  strong detector blocks a flip with vddl present
.. ==============================================================================

A strong detector blocks a flip with vddl present
=================================================

:Met in:  bench/lvlshift.sp conditions in a sizing sweep, sf and ss cold at
          3.6 V with vddl at 1.08 V, slow input edges
:Symptom: with the stack at 0.5/0.45 um, det rose to 2.95 V while a flip had
          both outputs low, and with the NMOS clear of lvlshift_clear_race the
          clear cell stayed with out at 0.03 V and drew 64 uA from vdda.
          Taking the clear's gate from the node between xpa and xpb did the
          same at any stack length (out at 0.06 to 0.08 V), because xpb can't pull
          that node below its threshold.
:Cause:   in a flip both outputs are low for a moment, so the stack conducts
          against xnv, whose gate is only at vddl.
:Fix:     stack 0.3/0.7 um and xnv 2/0.45 um, which keep det under 0.15 V
          at sf cold with both outputs held low. xps would block only with
          det within a PMOS threshold of vdda, which leaves a wide margin.
