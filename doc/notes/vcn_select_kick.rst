.. ==============================================================================
.. vcn_select_kick.rst  the shared bias lines kicked at every select
.. ==============================================================================

The shared bias lines kicked at every select
============================================

:Met in:  offset bench, with the reset-held read alone on one column and
          with the rest of the array at a fixed column level, two mismatch
          samples at tt and four at ss_cold
:Symptom: the reset-held read on one column gave 7.02 mV in one sample and
          2.71 mV in the other. With the rest of the array held at a fixed
          column level it gave about 0.2 mV, and the column offset about
          0.2 to 0.5 mV sigma on two samples a corner.
:Cause:   col rests at 0 V between reads, so the sink and its cascode sit
          in triode. At select and auto-zero, on the same edge, col steps up
          by about 2 V, and the cascode's channel charge and overlap kick
          vcn, which only about 46 kohm holds. In the first sample x's step
          at auto-zero first pulled col to -0.15 V through Cin; vcn then
          rose 0.42 V and vbn 61 mV, against 0.13 V and 15 mV in the other.
          vbn returns through the 275 kohm filter over microseconds, so col
          still moves between the two samples. Every column selects the same
          row at once, so the shared lines take the same kick a column as
          one column alone: the bench that held the other columns at a fixed
          level diluted the kick 129 times and read too low.
:Fix:     the offset bench now drives the other columns' lines from the
          column under test, so that the shared lines take every column's
          kick. That is the pessimistic case, since each of the 128 then
          repeats the mismatch of the column under test. Three ways of
          holding vcn were tried, on four samples at tt with that bench:
          1 pF from vcn to vss gave 0.83 mV sigma on 14 samples, but wake at
          ss, 3.0 V, 85 C took 2202 ns against its 1000 ns row. 0.5 pF to
          vss with 0.5 pF to pd_hv_n gave 0.90 mV, and wake took 457 to
          539 ns and the 1 s wake 856 ns at ff_hot, against 231 to 293 ns
          and 617 ns without a hold. 1 pF switched off vcn in power-down gave
          0.86 mV and 1080 ns for the 1 s wake at ff_hot. Without a hold the
          bench gives 1.42 mV on the same four samples. The one hold that
          keeps the wake rows takes most of their margin for a gain that
          four samples do not settle, so vcn has no hold, and the offset
          rows stand as the CI run gives them (README, Results). A hold that
          is charged before the release, or a column line that does not rest
          at 0 V between reads, would remove the kick at its cause.
