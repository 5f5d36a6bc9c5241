.. ==============================================================================
.. lvlshift_bare_output.rst  two shifters up on the wrong side without vddl
.. ==============================================================================

Pixel reset and injection reset closed when vdda rises without vddl
===================================================================

:Met in:  powerup bench on the whole column, vdda ramped in 1 us and 1 ms
          with vddl and every logic input at 0 V
:Symptom: bad_states was 8 at tt and ss_cold and 4 at ff_hot. The rst and
          inj_rst shifters came up with out high, so rst_n_hv and
          inj_rst_n_hv sat at 0.29 V at tt (0.24 V at ss_cold, 0.13 V at
          ff_hot on the 1 us ramp) and the pixel reset and the injection
          row's gate reset were closed. Every other shifter came up safe
          (extracted column at commit 6fd6e54). The earlier powerup bench, a
          bank of shifter netlists with 20 fF on every output, counted 0.
:Cause:   in the column rst_hv and inj_rst_hv drive nothing, while rst_n_hv
          and inj_rst_n_hv carry the 100 fF row lines. Until the detector
          lifts det, the out pull-up conducts, and a bare out rises before
          the loaded out_n does, so the keeper latches the wrong side. The
          bank with 20 fF taken off those two outputs alone counted 8, 8 and
          4. On the schematic column an ideal 5 fF on out gave 0 at the
          three CI corners, and 2 fF gave 0 at ss_cold and ff_hot while the
          tt run stopped on its time step (bench without trtol = 1).
:Fix:     core.sp loads rst_hv and inj_rst_hv with the gate of a 2/2 um
          NMOS each (xclrst, xclirst), drawn past the end of the shifter row
          on its vss rail. bad_states is 0 at the three CI corners and at
          the 18 crossings of scripts/crossings.toml, extracted. The
          powerup bench now simulates the whole column as it powers up, so
          every output carries its own load.
