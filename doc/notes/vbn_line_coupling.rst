.. ==============================================================================
.. vbn_line_coupling.rst  column lines coupled onto vbn in the drawn sink and clamp
.. ==============================================================================

Column lines coupled onto vbn in the drawn sink and clamp
=========================================================

:Met in:  first drafts of layout/csink.py and layout/clamp.py, read from the
          capacitance-only extraction of each cell
:Symptom: the sink's first extraction gave 10.6 fF from col to vbn, 11.4 fF
          from fast_hv_n to vbn and 37.7 fF from vbd to vbn. The clamp's
          gave 4.8 fF from col to vbn. vbn is held on 1 pF, so a 2 V col
          step through 10.6 fF moves it by about 20 mV.
:Cause:   Metal4 lines of col, vbn and the switched lines ran side by side
          over the cells' full height, 1.4 um apart, and the sink's vbn lines
          ran beside its vbd lines.
:Fix:     in the sink the cascode moved to the array edge, vbn runs over its
          own line between two vss shields, and the switched lines run over
          the input stack. In the clamp vbn, vcn and pd_hv end at the bottom
          edge and col runs on the far side. The extractions then gave 0.17 fF
          from col to vbn in the sink and 0.017 fF in the clamp. vbd to vbn
          is still 8.1 fF, about 0.4 fF at each place where a reference diode
          finger sits beside a sink finger in the same stack; a test layout
          with unmixed stacks gave 3.6 fF. The hold switch joins vbd to vbn
          once the reference is up, so the two nets stand at the same level
          between wakes.
