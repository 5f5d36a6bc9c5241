.. ==============================================================================
.. flow_figure_names.rst  flow figures printed under the bench name
.. ==============================================================================

Flow figures printed under the bench name
=========================================

:Met in:  flow/run.py under ``signoff sim``
:Symptom: signoff reported ``no line 'violations = number' was printed``
          although the script had printed ``flow.violations = 0``.
:Cause:   signoff adds the bench name to each figure itself, so a printed
          name that already holds it matches no row.
:Fix:     the script prints bare names (``violations``, ``setup_slack_ns``,
          ``hold_slack_ns``), which the rows read as flow.violations and so on.
