.. ==============================================================================
.. extracted_device_names.rst  device probes lost on the extracted core
.. ==============================================================================

Device probes lost on the extracted core
========================================

:Met in:  bench/noise.sp, bench/loop.sp and bench/transfer.sp, first runs
          with the core's layout in signoff/column.toml
:Symptom: every run stopped with ``no such device or model name
          n.xcore.xamp.xm1.nsg13_hv_pmos``, and the transfer bench could
          not find ``xcol.xcore.xamp.p1``.
:Cause:   the extraction is flat and splits each multi-finger device into
          numbered single fingers, so device parameters and the noise
          contributions of named devices are gone. Inner nets of the core
          are renamed (xamp.p1 becomes xamp_p1), and signoff maps the
          schematic name only where the core is instantiated in the deck
          itself, not inside the column.
:Fix:     bench/replica.sp holds a schematic copy of colamp in auto-zero at
          the core's bias, and the benches take gm, the saturation voltages
          and the amplifier's input noise from it. The noise deck passes the
          aout spectrum through the .ac transfer of the sampling network
          instead of subtracting the closed gate's named noise. The transfer
          bench takes p1 and n1 from the replica as well.
