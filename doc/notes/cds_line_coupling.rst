.. ==============================================================================
.. cds_line_coupling.rst  held sample moved by wiring coupling
.. ==============================================================================

Held sample moved by wiring coupling
====================================

:Met in:  bench/inject.sp and bench/transfer.sp at tt, first extracted core
:Symptom: inject_match read 1.05 % against 1 %, where the schematic gave
          0.016 %, and the column gain fell from 1.665 to 1.642. The held
          signal sample on cds_s moved by 6.4 mV between the two pixel levels
          and stayed put on the injection path.
:Cause:   the extracted core had 12.3 fF between cds_s and cds_r and 3.5 fF
          from aout to each of them, where the two sample lines ran side by
          side for 60 um past the aout track. While cds_r follows aout down
          by up to 1.3 V, and while aout recovers after the row is released,
          the held cds_s follows by about 1.3 % of the step.
:Fix:     the layout puts cds_r and cds_s on opposite sides of a vss track,
          shields cds_s with vss and vdda along its length, keeps the Cs and
          Cr connections apart under a vss cross in the array, and runs each
          sampling gate line between the aout and cds lines. The couplings
          are 0.16 fF and 0.24 fF, the gain is 1.659 and inject_match
          0.005 % on the extracted core at tt
          (``signoff sim signoff/column.toml inject transfer --corner tt``).
