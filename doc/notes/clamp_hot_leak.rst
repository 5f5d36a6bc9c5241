.. ==============================================================================
.. clamp_hot_leak.rst  clamp current at the lowest full-swing col at 85 C
.. ==============================================================================

Clamp current at the lowest full-swing col at 85 C
==================================================

:Met in:  transfer bench, clamp_inl row, crossings at 3.0 V and 85 C
:Symptom: with equal swings in both loops the clamp moved INL by 0.226 %
          FS at ff, 3.0 V, 85 C, 0.100 % at fs, 0.033 % at sf and 0.018 %
          at ss, against 0.01 %.
:Cause:   the clamp is a follower in weak inversion, one clamp Vgs under a
          replica pixel level. At 85 C its current falls only tenfold for
          every 74 mV that col stands above the clamp level. A DC run of
          pixel, sink and clamp at the lowest full-swing fd, with the clamp
          in and scaled out, gave 163 nA through the clamp and 2.88 mV on
          col at ff, 3.0 V, 85 C, and 10 nA and 0.19 mV at ss. The clamp's
          Vgs is 60 mV smaller at ff than at ss, so the clamp sits 0.12 V
          under the lowest col there against 0.21 V at ss. At ss, 3.0 V,
          85 C the sink edge and its 50 mV margin leave no clamp level that
          keeps a lone follower under the few nA the row allows.
:Fix:     the clamp cell has a replica clamp at the clamp's current density,
          whose source nr stands at the clamp level, and a pair that
          compares col with nr. Once col stands above the clamp level the
          pair's 1 uA tail pulls rcl down by a further 0.13 V, so the clamp
          is off at every full-swing level. At the clamp level the pair
          takes a fifth of its tail from rcl, and the replica's top
          resistor went from 100 to 62.5 kohm to keep the level. The tail
          is switched by pd_hv_n rather than cascoded from vcn, because a
          cascode's drain follows col at every select and raised the
          frame's vcn kick at tt from 17.6 to 23.2 mV. The same DC run
          gives at most 0.066 mV on col (ff, 3.0 V, 85 C), and the transfer
          bench 0.0054 % FS there and at most 0.0031 % at the other
          crossings and corners. The clamp stands 61 mV above the sink edge
          at ss, 3.0 V, 85 C. The column draws 2 uA more, and active power
          is 198.3 uW at tt.
          With the detector, vbn moves 1.57 mV at ss_cold at a select edge
          in the frame bench, against 0.54 mV before it and the 1 mV of row
          vbn_kick, which stands in signoff/pending. A frame run at
          ss_cold on a copy of commit 8097913, with the tail device
          replaced by a bench-only 1 uA source so that vbn no longer
          reaches its gate, gave 0.52 mV. The kick therefore enters vbn
          through the tail device's gate.
