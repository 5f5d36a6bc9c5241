.. ==============================================================================
.. dcosim_missing_binary.rst  d_cosim runs on without its Verilog
.. ==============================================================================

d_cosim runs on without its Verilog
===================================

:Met in:  bench/sequence.sp, rerun of a copied run deck outside signoff
:Symptom: the transient ran to its end with every sequencer output at 0;
          the log held only ``Unable to open input file`` and
          ``Warning: mismatched XSPICE/co-simulator input counts: 3/0``.
:Cause:   the sim_args path (the Icarus image from ``make rtl``, which signoff
          links into each run folder) was missing, and d_cosim treats that as
          a warning, not an error.
:Fix:     run ``make rtl`` before the bench and give sim_args as
          ``$ROOT/build/rtl/sequencer`` so signoff links it. signoff voids a
          run whose log says ``mismatched``; a deck run by hand must be
          checked for it. bench/sequence.sp also counts outputs off their
          expected state (bad_values), which catches a dead sequencer.
