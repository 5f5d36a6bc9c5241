.. ==============================================================================
.. klayout_pcell_load.rst  planted fault missed when the kit's PCells failed to load
.. ==============================================================================

Planted fault missed when the kit's PCells failed to load
=========================================================

:Met in:  planted fault vref_cascode_to_rail in the clean-clone CI run at
          commit 9e03479; the same fault was caught in the run at f43f057
          on the same code
:Symptom: the faulty copy's power bench gave pd_na = 32.66 nA at ff_hot,
          the clean figure, so the fault was not caught and CI failed.
:Cause:   the fault's build log shows KLayout's start-up failing to load the
          kit's PCell library for layout/core.py (module via_stack_code
          without via_stack) while the four faults' builds ran at once.
          KLayout still exited 0, and the core it wrote extracted with
          unnamed inner nets and without the fault's effect.
:Fix:     every layout script now runs through scripts/klayout_run.sh, which
          fails on any error that KLayout prints and makes one more run
          first. Six runs of the core's script started at once here all
          loaded the library, so the race was not reproduced, and the fix
          has not yet been through a whole CI run.
