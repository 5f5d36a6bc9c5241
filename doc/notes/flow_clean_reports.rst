.. ==============================================================================
.. flow_clean_reports.rst  clean router reports hold no count
.. ==============================================================================

Clean router reports hold no count
==================================

:Met in:  flow/run.py, routing violations of the sequencer core
:Symptom: the first complete flow stopped the script with ``no antenna
          count in drt_antennas.log``.
:Cause:   the detailed router lists violations in 5_route_drc.rpt and
          drt_antennas.log but writes no total, so both files are empty
          after a clean route.
:Fix:     the counts are taken from the route step's metrics
          (5_2_route.json, keys ``detailedroute__route__drc_errors`` and
          ``detailedroute__antenna__violating__nets``). The DRC report must
          still exist, and a missing key stops the script.
