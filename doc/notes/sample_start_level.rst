.. ==============================================================================
.. sample_start_level.rst  model off the frames by the samples' start level
.. ==============================================================================

Model off the frames by the level that Cs and Cr start from
===========================================================

:Met in:  frames bench at tt, rows model_frames and model_frames_10ms
:Symptom: in every frame after the first, the column read 3.0 to 3.5 mV
          above the model with frames one clock apart, and 1.4 to 2.4 mV
          above it with frames 10 ms apart, against the 2 mV of both rows.
          The first frame after the logic reset agreed within 0.15 mV, as
          did the transfer reads of row model_agreement (frames bench at
          commit fe60017).
:Cause:   each sample starts from what Cs and Cr held before. The model
          bench fitted the core's offset on reads that start from an
          operating point, where Cs and Cr sit near 0.2 V, and the first
          frame after a logic reset starts with them near 0 V. In operation
          every later read starts with them near 2.7 V, where the read
          before left them, and during a long power-down they drift back
          towards the operating point. Closing shs moves aout by the charge
          that Cs takes, and aout, x and col have not fully recovered when
          the 300 ns window ends. A ten-frame run at tt with the old fit and
          nothing changed but a precharge of Cs and Cr in the integration
          separated it: the first frame moved from 0.00 to -3.36 mV against
          the model, and the later frames stayed at -3.04 to -3.55 mV
          (sine-clock copy of the frame runs on a copy of commit 289a01d).
:Fix:     the sequencer closes shs and shr together from 0.2 to 0.7 us after
          every global reset release (PRE_ON and PRE_OFF in
          rtl/sequencer.sv), while az holds aout at its auto-zero level, so
          every pixel read starts with Cs and Cr at that level whatever came
          before. Every bench that drives the sample switches by its own
          sources does the same, and so the model's core reads start from
          it. Fitting the offset on reads that follow a read was the other
          way open: it would have left the first frame after a logic reset
          about 3.3 mV off and frames after a long power-down in between,
          and the precharge needs no change of the drawn core. In the CI run
          at commit cfd22fd the model agrees within 0.31 mV with frames one
          clock apart and 0.28 mV with frames 10 ms apart, 0.26 mV in the
          first frame, and its offset at zero swing went from -3.10 to
          +0.54 mV. Nine frames from the dark level to 0.8 V, run once at tt
          at the same commit, agree within 0.32, 0.32 and 0.28 mV with
          frames 1 us, 100 us and 10 ms apart. Cr now always starts at the
          auto-zero level, so the amplifier slews it down in an overexposed
          read, and x rises 0.345 V above vdda at ff_hot in place of
          0.085 V (row overexposed_x, at most 0.4 V).
