.. ==============================================================================
.. icarus_call_cost.rst  testbench run time spent in function calls
.. ==============================================================================

Testbench run time spent in function calls
==========================================

:Met in:  rtl/tb/sequencer_tb.sv, first draft
:Symptom: one run took 49 s of CPU time for 420 000 clock cycles, most of
          them in a full test-mode run of the default 1000 reads a level.
:Cause:   the reference model and the monitors called automatic functions
          and tasks with struct arguments on every cycle. In vvp each such
          call cost several microseconds, more than the sequencer itself.
:Fix:     the read patterns are tabulated once, the per-cycle tasks are
          static, outputs are compared as one vector before bit by bit, and
          the timing rules run only when an output changes. The default lane
          runs level 0 in full and is reset inside a read of level 1, while
          the lanes of 3 reads and 1 read run all eight levels. The run now
          takes about 3 s.
