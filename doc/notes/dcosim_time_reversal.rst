.. ==============================================================================
.. dcosim_time_reversal.rst  d_cosim stops on a clock made of XSPICE gates
.. ==============================================================================

d_cosim stops on a clock made of XSPICE gates
=============================================

:Met in:  bench/testmode.sp, trial of a digital clock
:Symptom: with the clock made by a d_nand whose output feeds its own input
          (50 ns delays), the run stopped at 0.55 us with
          ``time reversal ... in Icarus Shim VPI`` and
          ``Timestep too small``.
:Cause:   the gate's clock events are queued ahead of the analog solution.
          When the sequencer's outputs switched on such an event, ngspice
          rejected the analog step and went back in time, which the Icarus
          side of d_cosim cannot do.
:Fix:     the clock stays an analog pulse source through an adc_bridge, whose
          events follow accepted analog time points only.
