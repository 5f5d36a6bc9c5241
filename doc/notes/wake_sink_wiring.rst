.. ==============================================================================
.. wake_sink_wiring.rst  wake delayed by the drawn sink's switched lines
.. ==============================================================================

Wake delayed by the drawn sink's switched lines
===============================================

:Met in:  wake bench with the sink drawn and extracted, clean-clone CI run
          at commit 289e8fb
:Symptom: the wake after 10 ms of power-down took 729, 727 and 805 ns at
          tt, ss_cold and ff_hot, 1084 ns at ss, 3.0 V, 85 C, against 263 ns
          at tt with the sink's schematic, and the first power-up took
          9.7 to 9.8 us against 0.9 us.
:Cause:   a run of the extracted wake deck at tt with every wiring capacitor
          of the sink removed gave 262 ns, so the devices as drawn are not
          the cause. With only the capacitors of fast_hv, fast_hv_n, pd_hv
          and pd_hv_n removed it gave 266 ns, with those of fast_hv and
          fast_hv_n alone 558 ns and with those of pd_hv and pd_hv_n alone
          730 ns. Waveforms of an extracted run with the second change
          below show aout inside its band by 300 ns, then the end of
          bias_fast at 700 ns pulls npl down 136 mV and lifts vbn 5 mV, and
          aout leaves the band for about 90 ns. The four lines run side by side on Metal4 over the cell's
          height (26 fF from fast_hv to pd_hv) and fast_hv_n ran beside
          nmul (5.5 fF), which reaches npl through the closed xmoff.
:Tried:   four layout changes, each checked by DRC, LVS and the wake bench
          at tt: the ready device moved next to the channel with rdy's line
          beside the cell edge (720 ns); xrdyp widened to 2 um for rdy's
          16 fF of wiring (793 ns); the park device moved next to the
          channel, which took npl's coupling to pd_hv_n from 10.1 to 2.9 fF
          (792 ns); pd_hv placed between fast_hv and fast_hv_n so that their
          edges cancel on it (830 ns). None brought the wake under 500 ns.
:Status:  the drawn sink stays as first drawn. wake_ss_hot stands in
          signoff/pending with its figure. The fast and pd lines need their
          own shielded tracks away from nmul, npl and ibias, and a run that
          separates each victim.
