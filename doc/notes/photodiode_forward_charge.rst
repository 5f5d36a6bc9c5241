.. ==============================================================================
.. photodiode_forward_charge.rst  transient stopped where fd forward-biases
.. ==============================================================================

Transient stopped where the photodiode forward-biases
=====================================================

:Met in:  bench/overexpose.sp, a pixel ten times brighter than the
          overexposed one (10 nA from fd = 0 V), every CI corner
:Symptom: the run stopped with "timestep too small" near 0.79 us at tt, with
          fd at -0.254 V, and ngspice named node pd. A later start with fd
          at -0.6 V got past that point and stopped at 1.90 us, when the
          reset pulled fd back up through the same level.
:Cause:   ngspice 45 continues a diode's sidewall depletion charge above
          fcs x php of forward bias with the bottom junction's constant,
          which the kit's n-well diode (ddnwpsub) does not match. Its
          corner sidewall element has no bottom constants, so its charge
          steps by about 1.7 fC at 0.255 V of forward bias, and its area
          element steps by about 1.5 fC at 0.319 V. No step size crosses
          such a step. The diode alone with 10 fF and 10 nA stopped at
          -0.255 V in every trial: gear or trap, reltol 1e-3 or 1e-4,
          chgtol, a 0.1 ns maximum step. The corner element alone stopped
          at the same level and ran through with its bottom constants set
          equal to its sidewall ones. The bench with a 20 fF capacitor in
          place of the diode ran through, so the pixel devices on fd are
          not involved.
:Fix:     bench/models.sp has photodiode_fwd, the kit diode rebuilt from
          its model cards with each sidewall capacitance in its own element
          whose bottom constants equal the sidewall ones. Its DC current
          matches the kit's from -0.7 V to 3.6 V at -20, 27 and 85 C to one
          gmin (1e-15 S), and its charge matches to 3 fA of displacement
          current below the step. bench/overexpose.sp uses it in every
          case, and its brightest case runs at every corner. By the signal
          sample fd stands at the photodiode's forward limit, -0.45 V at tt
          and -0.29 V at ff_hot, and 17 mV short of it at ss_cold
          (-0.56 V).
