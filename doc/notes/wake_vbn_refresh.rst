.. ==============================================================================
.. wake_vbn_refresh.rst  wake-up limited by the vbn refresh
.. ==============================================================================

Wake-up limited by the vbn refresh
==================================

:Met in:  bench/wake.sp, every corner, schematic netlists
:Symptom: aout reaches the 1.2 mV band about 3.2 to 3.7 us after a warm
          release, against 1 us. At 1 us vbn is still 39 to 67 mV low, and
          aout moves by gm4/gm1 (about 0.23) of that.
:Cause:   vbn is not held at its active level, and the bypass cannot restore
          it in 1 us. Four effects add up, as listed below.
:Fix:     the bias reference now has a x10 current gain. The 1 uA bench
          current is copied once and returned by a PMOS mirror as 10 uA into
          a diode of ten 1u/8u units, whose gm of 47 uS refreshes the 2 pF
          of vbn with C/gm near 47 ns. The bypass switch is 1 um wide with a
          half-size dummy, and the sequencer opens bias_fast five clocks
          before the wake window ends, so its kick settles before the first
          read.

The figures below were printed by bench/wake.sp on the first cut, before the
fix.

========  =========  ==============  ============  ==============  ==========  ===================  ================
Corner    settle_ns  vbn_pd_step_mv  vbn_droop_mv  vbn_err_1us_mv  startup_ns  startup_in_band_ns   bypass_glitch_mv
========  =========  ==============  ============  ==============  ==========  ===================  ================
tt        3209       -56.0           0.6           -39.3           10005       4059                 6.0
ss_cold   3686       -47.9           0.0           -44.8           10005       4247                 4.1
ff_hot    3656       -66.4           139.5         -66.9           10007       3954                 7.7
========  =========  ==============  ============  ==============  ==========  ===================  ================

Causes
------

1. When pd is asserted, the cascode gate (ibias) is pulled to vss, so the
   drains of M4 and of the bias diode units fall from about 0.5 V to 0 V.
   M4 (192 um2) leaves saturation and its channel takes charge from the held
   gate. A csink-only run with those drains stepped reproduces the -55 mV step
   at tt. About -13 mV of it is the turn-off charge of xfilt, which the
   half-size dummy does not balance.
2. At the release, the 1 uA bench current must first recharge ibias (the
   xcas gate, discharged to 0 V in power-down). For about 150 ns the diode
   draws its current from vbn through xfast, so vbn falls a further 87 mV
   (to 0.88 V at tt, 145 mV below its final value).
3. vbn carries about 2 pF (xcf 1 pF, M4 gate 0.57 pF, sink gate 0.25 pF),
   not 1 pF, and the diode's gm at 1 uA is 4.7 uS. The refresh time constant
   with the bypass closed is therefore about 0.41 us, and a 145 mV error
   leaves tens of mV at 1 us.
4. After bias_fast opens, the rest decays through xfilt (about 275 kohm) with
   C (1/gm + R) near 0.9 us, which sets the 3.2 to 3.7 us figures.

At ff_hot the held vbn also droops by 140 mV over the 10 ms hold. An
operating point of csink alone in power-down, with vbn forced to 0.85 V,
gives 29 pA out of vbn, nearly all of it subthreshold current of xfast
(4 um by 0.45 um, gate at 0 V) into vbd, which sits at 0 V in power-down.

The cold start settles into the band about 4 us after the release at every
corner. The bypass then opens at 10 us, exactly when the window ends, and
its charge injection moves aout by 4 to 8 mV for a few ns, so the figure
reads 5 to 7 ns over the 10 us limit.

Fixes considered
----------------

- Keep the drains of M4 and the bias diode units near their active levels in
  power-down (cut the current elsewhere), so the gate charge is kept.
- Hold vbd and ibias near their active levels, or precharge them before the
  bypass closes, so the release does not pull vbn down.
- Refresh with a larger current while bias_fast is asserted, or reduce the
  gate area on vbn, to shorten C/gm.
- Use a longer or stacked bypass switch to cut its leakage at 85 C.
- Let the sequencer open bias_fast a few microseconds before the end of the
  10 us start-up window, once aout is in the band.
