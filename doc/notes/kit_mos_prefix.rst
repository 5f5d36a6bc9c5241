.. ==============================================================================
.. kit_mos_prefix.rst  kit MOS devices need an x prefix
.. ==============================================================================

Kit MOS devices need an x prefix
================================

:Met in:  ip/lvlshift.sp, first draft
:Symptom: ngspice stopped with ``could not find a valid modelname`` on
          ``m.x1.mpi ... sg13_lv_pmos``.
:Cause:   sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos are
          subcircuits in the kit (they wrap the PSP model and compute the
          junction areas), not models, so an ``m`` line can't use them.
:Fix:     instantiate them as subcircuits, ``xmn1 d g s b sg13_hv_nmos w=...``,
          and leave as and ad out so the wrapper computes them.
