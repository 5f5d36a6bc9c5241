.. ==============================================================================
.. bridge_edge_jitter.rst  adc_bridge event times jitter by a step
.. ==============================================================================

adc_bridge event times jitter by a time step
============================================

:Met in:  bench/sequence.sp, gap_shs_tg_ns
:Symptom: the shs-to-inj_tg gap at the hv outputs read 99.85 ns at tt
          (100.1 ns at ss_cold, 100.04 ns at ff_hot), though the sequencer
          makes it exactly one clock and both edges pass identical chains.
:Cause:   the adc_bridge turns the analog clock into an event at the first
          time point past its threshold, with no interpolation. The clock
          crossings were 100.00 ns apart, but the logic-level outputs
          (dac_bridge) were 99.85 ns apart: the time step at each clock edge
          shifts the event by up to about 0.2 ns.
:Fix:     none needed in the design; a gap is one clock within about 0.2 ns
          of bench jitter. A check on a gap must allow that (for example,
          at least 99 ns for one clock), or be taken at the logic outputs
          against the clock edges.
