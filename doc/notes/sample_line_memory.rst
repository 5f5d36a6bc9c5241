.. ==============================================================================
.. sample_line_memory.rst  memory of the last read through cds_r to cds_s
.. ==============================================================================

Memory of the last read through cds_r to cds_s
==============================================

:Met in:  overexposure bench, the injection read after an overexposed read
          against the same read after a dark one, core extracted
:Symptom: the two injection reads differed by 0.268 mV at tt and 0.343 mV
          at tt, 85 C, against the 0.2 mV limit of the overexposed_memory
          row. After a normal full-swing read the difference was 0.18 mV.
:Cause:   the extracted core held 0.155 fF from cds_r to cds_s. cds_s is
          sampled first and held; when shr closes, cds_r moves from the
          level of the previous read to the new one, and the held cds_s
          takes 0.155 fF / 1.0 pF, about 1.5e-4, of that step. The 1.74 V
          step after an overexposed read gives 0.27 mV. A trace of the two
          nets in the drawn core, cut at their vias and extracted piece by
          piece with Magic, put 0.076 fF on the two Metal2 drops from the
          sample switches to the channel (4.7 um apart, nothing between
          them for 7 um) and 0.045 fF on the Cs drop, which ran under a Cr
          unit of the sample array.
:Fix:     a vss Metal2 line between the two switch drops, up to the aout
          drop above it, and the Cs drop of the upper unit moved into the
          column gap under the shield cross, with Metal5 on vss over it.
          A first Metal5 strip 3 um wide left slots of under 0.21 um to the
          bottom plates beside it, which the kit's DRC reported as M5.b;
          the strip now fills the gap and overlaps both plates.
          cds_r to cds_s is now 0.049 fF, and the overexposed read leaves
          0.11 mV in the next read at tt (overexposure rows of the CI run
          in the README, Results, for every corner).
