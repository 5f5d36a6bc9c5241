.. ==============================================================================
.. reset_sample_memory.rst  last read kept in the reset sample at 85 C
.. ==============================================================================

Memory of the last read in the reset sample at 85 C
===================================================

:Met in:  overexposure bench with the clamp on at rest and auto-zero between
          reads, crossing ss, 3.0 V, 85 C
:Symptom: the injection read after an overexposed read came out 0.60 mV
          off the same read after a dark read (0.45 mV after a full-swing
          read), against 0.2 mV. At ss_cold it was 0.22 mV and at tt
          0.15 mV.
:Cause:   Cr holds the reset level of the read before, which is 1.57 V
          lower after an overexposed read than after a dark one. When shr
          closes, Cr shares its charge with aout, and aout, x and col
          recover from that kick with a time constant of about 58 ns at
          ss, 3.0 V, 85 C, so about 0.6 mV of the difference is still on Cr
          when the 400 ns window ends. A probe of both cases at that crossing
          separated it: with Cr preset to one level just before shr in both
          cases the difference fell from 0.60 to 0.11 mV, and with shr
          closed from 2.2 us of the read in place of 3.0 us it fell to
          0.12 mV (0.22 to 0.12 mV at ss_cold). Holding v_ref with a source
          took 0.40 mV off both samples and left the difference at
          0.61 mV, and four times wider sample switches gave 0.37 mV.
:Fix:     the reset sample closes 22 cycles into the read (SHR_ON in
          rtl/sequencer.sv) in place of 30, and every bench that drives shr
          by its own source follows it. The sample is still taken at 3.4 us,
          2 us after the signal sample. The memory is then 0.116 mV at
          ss_cold and 0.115 mV at ss, 3.0 V, 85 C, and the row
          overexposed_memory_hot holds it at that crossing.
