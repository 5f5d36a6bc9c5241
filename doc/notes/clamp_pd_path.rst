.. ==============================================================================
.. clamp_pd_path.rst  replica current through the rcl pull-down in pd
.. ==============================================================================

Replica current through the rcl pull-down in power-down
=======================================================

:Met in:  power bench at tt, once rcl was held at vss in power-down
:Symptom: pd_na read 19675 nA against the 100 nA of pd_current, of which
          19648 nA was the column's own share (27 nA before).
:Cause:   the pull-down on rcl sat at the foot of the replica pixel, whose
          follower is diode-connected under the top resistor and whose
          select gate was tied to vdda. In power-down vcn cuts only the
          replica sink, so vdda fed the pull-down through the resistor,
          the follower and the select device. The power bench's column
          share falls back to 0.04 nA once that path is cut.
:Fix:     the replica select's gate is pd_hv_n in place of vdda. It is at
          vdda whenever the column is powered, so the replica level is
          unchanged, and it opens the replica in power-down, where the
          pull-down then holds rcl at vss without current. pd_na is
          27.0 nA at tt.
