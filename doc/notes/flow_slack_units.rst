.. ==============================================================================
.. flow_slack_units.rst  flow slack read in seconds
.. ==============================================================================

Flow slack read in seconds
==========================

:Met in:  flow/slack.tcl, final timing of the sequencer core
:Symptom: both corners gave a worst setup and hold slack of 0.0000 ns, while
          report_checks in the same session showed 4.7 ns and 0.5 ns.
:Cause:   ``sta::worst_slack_cmd`` returns seconds, so the four-decimal
          format rounded every slack to zero. A zero slack meets a minimum
          of 0, so the slack rows would have passed on any layout.
:Fix:     the script reads ``worst_slack -max`` and ``worst_slack -min``,
          which return nanoseconds. flow/run.py also fails on a slack above
          1000 ns, which means no path was timed.
