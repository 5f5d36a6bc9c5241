.. ==============================================================================
.. clamp_release_lift.rst  rest clamp lifting col at the release
.. ==============================================================================

Rest clamp lifting col at the release
=====================================

:Met in:  wake bench at ff_hot, once the clamp was on whenever the column is
          powered
:Symptom: the wake after 1 s of power-down took 1676 ns against its 1000 ns
          row at ff_hot (1734 ns with the clamp before its detector), while
          the wake after 10 ms took 592 ns.
:Cause:   in power-down vcn sits at vss, so the clamp's replica carries no
          current and its gate rcl floats up. The clamp conducts as soon as
          the release enables it, so col starts above its rest level and
          falls back only at the sink's current, while Cin carries that fall
          into x during auto-zero. The longer hold lets rcl rise further.
:Fix:     a small device holds rcl at vss in power-down, so rcl rises
          through the replica follower after the release and col comes to
          rest from below. The same run at ff_hot then gives 620 ns for the
          1 s wake and 277 ns for the 10 ms wake.
