.. ==============================================================================
.. lv_pcell_double_stripes.rst  thin-oxide PCells draw their stripes twice
.. ==============================================================================

Thin-oxide PCells draw their stripes twice
==========================================

:Met in:  layout/core.py, first level shifter
:Symptom: LVS matched 69 nets against 79. The port vddl also held the
          thin-oxide NMOS drain and the gate of xmn2, and every in_b was
          unmatched.
:Cause:   the kit's pmos PCell (and nmos) draws each Metal1 stripe and its
          gate twice. The script took every other stripe as a drain, so the
          copy of the source stripe was strapped to the drain and xmpi was
          shorted from source to drain.
:Fix:     the script reads each PCell layer as a set of distinct boxes
          before it numbers the stripes.
