.. ==============================================================================
.. logic_figure_prefix.rst  command bench figure printed with its prefix
.. ==============================================================================

Command bench figure printed with its bench prefix
==================================================

:Met in:  rtl/tb/sequencer_tb.sv under ``make -s logic``, first run through
          ``signoff sim``
:Symptom: the testbench printed ``logic.failures = 0``, and signoff reported
          that no line ``name = number`` was printed, so the row logic_bench
          was not measured.
:Cause:   signoff reads a bare name from each line and adds the bench name
          itself. A dotted name is not read at all.
:Fix:     the testbench prints ``failures = N``, which the row reads as
          logic.failures. ``make logic`` fails when vvp fails or the line is
          missing, so a crashed run can never pass as zero failures.
