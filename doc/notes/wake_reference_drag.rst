.. ==============================================================================
.. wake_reference_drag.rst  held vbn dragged down at every release
.. ==============================================================================

Held vbn dragged down at every release
======================================

:Met in:  bench/wake.sp, crossing ss, 3.0 V, 85 C, schematic netlists
:Symptom: settle_ns read 1859 ns there, and 1200 ns at ss, 3.6 V, 85 C,
          against 1000 ns. At tt the waveform showed vbn falling from 0.974 V
          to 0.740 V within 150 ns of the release, then recovering with the
          reference. vbn also stepped by -48 to -58 mV on entering power-down.
:Cause:   in power-down the reference node vbd falls to 0 V and ibias is
          shorted to vss. At the release the filter and the bypass join the
          held vbn to vbd at once, while the reference still needs about
          300 ns to come back (150 ns for the bench current to recharge
          ibias, then the PMOS mirror and the diode). The entry step is the
          gate charge that M4 and the sink give up when their drains fall
          to 0 V behind the cut cascodes.
:Fix:     a ready line rdy, pulled low in power-down and lifted by a weak
          PMOS copy of the mirror once it conducts, gates a hold switch
          between the filter and vbn. vbn joins the reference only when it
          is back. ibias is no longer shorted in power-down, the filter
          device has its gate fixed at vdda, and a 32 fF capacitor from
          pd_hv returns the gate charge of the entry step. bias_fast now
          opens three clocks before the wake window ends. settle_ns is 200
          to 252 ns and vbn_pd_step_mv -13 to +11 mV at tt, ss, 3.0 V and
          3.6 V at both temperatures, and ff, 3.0 V, 85 C
          (``signoff sim scripts/crossings.toml wake``).
