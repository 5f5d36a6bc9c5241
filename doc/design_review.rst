.. ==============================================================================
.. design_review.rst  review findings of the column plan and their coverage
.. ==============================================================================

Design review of the column readout
===================================

1 Findings
----------

The plan was reviewed before design by reviewers who had no part in it, working
concrete cases by hand. The table gives each finding, its failing case, its
severity, the fix carried by the circuits and logic, and the bench or run that
covers it. A bench named here prints its figure at every corner of
``signoff run signoff/column.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wake is set by the vbn filter: aout moves by (gm4/gm1) times the vbn
       error, and a filter with a time constant above 2 us leaves most of a
       held-charge error at 1 us.
     - blocking
     - vbn is isolated from the reference in power-down by a hold switch
       that closes only once the reference is back, and bias_fast bypasses
       the filter after every release. The reference diode runs at 10 uA
       through a x10 current gain, so the refresh time constant C/gm is
       about 47 ns. bias_fast opens three clocks before the wake window
       ends (finding V1).
     - wake bench: settle_ns after 10 ms of power-down, startup_ns from 0 V
       bias nets, vbn_err_1us_mv
   * - R2
     - With az open, x has no DC path, so the amplify-state operating point
       of a .noise or .ac deck is set by leakage.
     - blocking
     - The noise and loop decks hold x with a DC-only inductor and a DC
       offset from the feedback side, which put aout at mid-swing. They
       print the shift of x from its auto-zero level and the saturation
       margins of M1 to M4, and print no row figure when x moved more than
       10 mV or a device is out of saturation.
     - noise and loop benches
   * - R3
     - A select device that saturates at the reset level makes the column
       follow sel at the top of the swing.
     - blocking
     - The SF runs at 0.25 V overdrive and the select is 6 um wide, so it
       stays in triode.
     - own row select_triode (pixelsweep bench, slope ratio of col against
       fd, top to bottom); transfer bench, inl_pct
   * - R4
     - An injection read whose reset sample freezes the gate's kT/C would
       read about 1 mV of noise.
     - major
     - Both samples are taken with the gate driven: through the closed
       injection gate, then with inj_rst closed.
     - noise bench, vn_inj_uv beside vn_sfg_uv; the model's test-mode
       record reduced by model/reduce.py against the model's read noise
       (tests/test_model.py)
   * - R5
     - At ss_cold the output would start at vdda - Vsg1 and reach its floor.
     - major
     - The Cf output plate is held at v_ref (vdda - 0.5 V) during auto-zero,
       so the read starts near the top of the output range.
     - transfer bench, aout_lowest_v and last_step_slope_ratio
   * - R6
     - The SF body effect alone nearly fills the 3 % gain spread.
     - major
     - Loop gain above 3000, small sampling gates, matched Cs and Cr.
     - transfer bench, a_sf beside gain
   * - R7
     - The level shifter's hardest case (1.08 V logic against a 3.6 V latch,
       cold) is in no CI corner.
     - major
     - Pull-downs sized for a current ratio of about 5 at that point.
     - own row level_shift_hard (lvlshift bench, pull_ratio at ss_cold with
       vdd at 3.6 V); make crossings at every sf and fs point
   * - R8
     - The injection read had no clock for break-before-make.
     - major
     - The sequencer opens inj_tg one clock after shs and closes inj_rst one
       clock later; inj_rst opens one clock before inj_tg closes.
     - own rows sequence_states and break_before_make (sequence bench, states
       and edge gaps at the hv outputs); inject bench
   * - R9
     - A 10 ms power-down stepped at tstep would take hours.
     - major
     - The wake bench sets a maximum step with a breakpoint at release.
     - wake bench CPU time in the README
   * - R10
     - Sub-mV figures fall inside signoff's guard against a missing unit
       prefix.
     - major
     - cds_offset_mv and the model's max_err_mv are listed under
       as_printed.
     - offset bench, 30 samples; model bench, model_agreement
   * - R11
     - No planted circuit fault could move a figure of the model.
     - minor
     - The SF drawn at a tenth of its area raises the 1/f coefficient that
       the model fits, from 56 to 155 uV of CDS-filtered noise at tt, while
       read noise only reaches 227 uV (model bench at tt on a copy with
       the fault applied, commit 5950cd6).
     - planted fault tests/faults/sf_tenth_area.patch, caught by the own row
       sf_flicker (model bench, flicker_uv, at most 100 uV)
   * - R12
     - Without vddl the hv switches power up in arbitrary states.
     - minor
     - Supply order vddl, vdda, tester pin. Each shifter has a power-up
       detector that cuts one latch pull-up while both outputs are low, and
       a keeper, so it comes up with out low (lvlshift) or, for pd, with
       out high (lvlshift_set), and draws no current in either state.
       rst_hv and inj_rst_hv, which drive nothing, carry a gate load (W11).
     - own row powerup_safe (powerup bench on the whole column, vdda ramped
       in 1 us and 1 ms with vddl at 0 V) at every corner; own row
       level_shift_hard
   * - R13
     - The noise-gain rule was stated wrongly.
     - minor
     - Restated as beta = Cf/(Cin + Cf + Cx) of at least 0.27.
     - loop bench, beta

2 Second reading of the plan
----------------------------

A second reading of the plan and the specification raised five more cases.
Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Status
     - Covered by
   * - S1
     - vbn held through a long power-down (200 ms between frames) droops
       further than in the 10 ms wake run, and the 1 uA diode refreshes the
       held line slowly.
     - fixed. The reference diode runs at 10 uA, so vbn refreshes with C/gm
       near 47 ns, and the bypass switch is long to cut its leakage in
       power-down. After 1 s of power-down at ff_hot vbn has drooped about
       0.4 V and aout still settles within 1 us.
     - own row wake_after_1s (wake bench, settle_1s_ns)
   * - S2
     - Test mode changes level without waiting for the tester.
     - fixed. After each level change the sequencer ignores ready for 4
       clocks, then waits for ready through a two-flop synchroniser before
       its first counted read. Without the wait a 10 us tester source is
       83 mV off at the first signal sample.
     - own row testmode_line (testmode bench: whole column at tt in d_cosim
       against a tester whose source settles with 10 us); logic bench with a
       tester that answers 15 us late and one that answers at once; planted
       fault tests/faults/logic_ready_first_flop.patch
   * - S3
     - The first frame after a logic reset could integrate on a photodiode
       that was never reset.
     - fixed. rst is closed in the reset state and stays closed until the
       global reset release.
     - frame bench: the photodiode starts at 0 V and
       fd_below_vdda_at_release_mv is printed
   * - S4
     - A cold start is allowed 10 us, but the first read could start after
       1 us.
     - fixed. After a logic reset the first wake holds az and bias_fast for
       100 clocks (10 us).
     - frame and sequence benches; wake bench startup case uses 10 us of
       bias_fast
   * - S5
     - With one aout pin the loop cannot be broken in the drawn core.
     - fixed. colamp and core bring out aout (amplifier output), afb
       (feedback side) and x. column.sp joins aout and afb.
     - loop bench breaks the loop between aout and afb on the core's pins

3 Review of the whole-column landing
------------------------------------

The first whole-column landing was read as a whole: every netlist, the
benches, the frame waveform at tt and the short benches at points of the
specified range that CI does not run. The table gives each finding with its
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At every release the held vbn was joined to a reference node that
       power-down had left at 0 V, so vbn fell by about 0.23 V and wake
       reached 1859 ns at ss, 3.0 V, 85 C. vbn also stepped by about
       -55 mV on entering power-down.
     - blocking
     - A ready line gates a hold switch, so vbn joins the reference only
       once the mirror conducts. ibias is no longer shorted in power-down,
       the filter device has a fixed gate, a 32 fF capacitor from pd_hv
       returns the entry charge, and bias_fast opens three clocks before
       the wake window ends.
     - wake bench at every corner and crossing (settle_ns, settle_1s_ns,
       vbn_pd_step_mv); make crossings
   * - V2
     - Saturation margins of M1 to M4 and the output floor were under
       100 mV at ff, 3.0 V, 85 C and at ss_cold.
     - major
     - v_ref, the M1 drain drop and the vcn offset are rppd resistors at
       higher currents. The Cf output-plate switch closes only after the
       auto-zero switch has opened, so the output starts at v_ref at every
       crossing. The transfer bench probes the specified 0.8 V swing, and
       the loop and noise decks hold aout at mid-swing.
     - own row amp_saturation (transfer bench, sat_margin_min_v at least
       0.1 V) at every corner; make crossings
   * - V3
     - col rests at 0 V between reads, so each select kicks x above vdda.
     - minor
     - None needed: the kick is 0.05 V at tt and 0.30 V at ff, 3.6 V,
       -20 C with the circuits above, under the 0.4 V row.
     - own row x_kick (frame bench, x_above_vdda_v) at every corner; frame
       bench at the two hardest crossings
   * - V4
     - Two benches named the standard-cell netlist by an absolute path.
     - major
     - The netlist is a [spice] include of signoff/column.toml under
       $PDK_ROOT.
     - a clean clone in CI
   * - V5
     - Offset sigma was judged at typical only.
     - major
     - Own row with 30 fixed-seed samples at ss_cold and ff_hot.
     - own row offset_sigma_corners
   * - V6
     - The power-down figure was mostly the bench bias source.
     - minor
     - The power bench prints pd_column_na beside the total.
     - power bench
   * - V7
     - The CDS noise integration stood twice in the noise deck, and the
       column under test in five benches.
     - minor
     - One loop over both paths in bench/noise.sp, and one include,
       bench/dut.sp.
     - noise, transfer, inject, offset, wake, power and frame benches

4 Review of the corners, core, model and logic landings
-------------------------------------------------------

The landings that closed the specification were read as at a design review:
the netlists, the read and wake waveforms, the failure notes, every figure of
a clean-clone CI run and decks of the review's own. Every row was met. The
table gives each finding with its fix and the run that covers it. The figures
are from the CI run named in the README (Results).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The offset rows were met only with the pixel reset held through both
       samples. A dark read as the column runs it gave 4.87 mV sigma at the
       CDS output, from a vbn spread of 8.6 mV.
     - blocking
     - vbn and vcn are ports of the column, tied across the array, so the
       columns' bias chains act as one reference (architecture, section
       14.1). A 1 pF capacitor holds vcn against the select step. The offset
       bench reads two rows of the column as the sequencer runs them, with
       the other 128 columns in eight groups that follow the column under
       test, and prints the column offset, the rows' difference and the
       reset-held read. In the CI run the column offset is 1.105 mV sigma at tt (30
       samples), 1.088 mV at ss_cold and 1.553 mV at ff_hot (10 samples
       each), against 1 mV: both rows stay open after four recorded
       attempts, for the cause in the failure note on the select kick.
       The reset-held read gives 0.024 mV sigma.
     - offset bench; rows offset_sigma (30 samples at tt) and
       offset_sigma_corners (15 samples at ss_cold and at ff_hot); failure
       notes "Column offset set by the per-column bias chain" and "The
       shared bias lines kicked at every select"
   * - W2
     - An overexposed pixel took col below vss and x above vdda, and left a
       memory of 0.6 to 1.2 mV in the next read.
     - major
     - The clamp cell (ip/clamp.sp) holds col at a level from a replica
       pixel on a replica sink, enabled with row select. The Cs and Cr
       lines of the drawn core were shielded, which took their coupling from
       0.155 to 0.049 fF. In the CI run col stays at or above 0.55 V, x at most 0.26 V
       above vdda, the overexposed output is at least 1.36 times the
       full-swing output, and the next read differs by at most 0.18 mV
       at the CI corners. The crossings find the next-read difference
       above 0.2 mV at six points at 85 C (at most 0.55 mV at ss, 3.0 V)
       and the clamp's INL shift above 0.01 % at four points at 3.0 V and
       85 C (at most 0.22 %); both are listed in the README's known
       limits and in the table of corner crossings.
     - overexpose bench at every corner; rows overexposed_col,
       overexposed_x, overexposed_output, overexposed_memory, clamp_margin
       (ss, 3.0 V, 85 C) and clamp_inl (transfer bench); failure notes
       "col below vss on an overexposed pixel" and "Memory of the last read
       through cds_r to cds_s"
   * - W3
     - The test-mode reduction reported 18 times the true read noise, with
       no warning, for a record whose first reads of each level were still
       settling.
     - major
     - model/reduce.py finds reads that are not stationary within a level
       by a stated rule (a lone read over 6 sigma, or a run of three or more
       over 3 sigma on one side, widened over its tail), leaves them out and
       names them by level and read, and refuses a level that would lose
       more than 10 % of its reads.
     - tests/test_reduce.py: unsettled reads at the start of each level, in
       the middle, at the end, on one drifting level, a level that never
       settles, a lone read, and stationary records that lose no read
   * - W4
     - Two crossings that bit (wake at ss, 3.0 V, 85 C and the Cf
       output-plate switch at a hot corner) were mended but not kept as rows.
     - major
     - Own rows that reach those crossings.
     - rows wake_ss_hot (ss_cold at 85 C) and cf_plate_hot (ff_hot at
       3.0 V) in CI
   * - W5
     - The README and datasheet gave a stale loop gain (51 dB extracted).
     - minor
     - The stale limit is gone, and every figure in the README and the
       datasheet names the run that made it.
     - README (Results) and datasheet (Electrical characteristics)
   * - W6
     - The dark level was not stated.
     - minor
     - The datasheet gives the dark swing at the SF gate at each CI corner,
       the swing left for light and the pixel fixed-pattern noise.
     - offset bench (swing_dark_a_mv, swing_dark_b_mv, pixel_diff_mv);
       datasheet, Electrical characteristics
   * - W7
     - CI's critical path was the ten-minute test-mode deck on one thread.
     - minor
     - The test-mode deck runs in seven parts (part = 1 to 7), which
       signoff runs in parallel, and the CI budget was rebuilt from measured
       CPU times of every bench.
     - rows testmode_line and testmode_wait at part = 1 to 7; CI time in the
       README (Results)
   * - W8
     - ``make frame`` on a fresh clone stopped at once: the target did not
       build the core's layout.
     - major
     - Every target that the README names depends on the layout and the
       logic images it needs.
     - ``make frame`` on a fresh clone of commit beca2e7 built the logic
       images and the layouts and ran the frame at tt in 114 s (function
       1.644); ``.ci/run``, which runs ``make test`` on a clean clone
   * - W9
     - The model missed the frames after the first by 3.5 mV.
     - major
     - Cs and Cr precharged in each integration (failure note "Model off
       the frames by the level that Cs and Cr start from").
     - rows model_frames, model_frames_10ms
   * - W10
     - The documents claimed wake figures for any power-down, the array's
       offset for a column alone, and the auto-zero margin of the read
       sequence.
     - minor
     - Corrected in the documents.
     - runs named in datasheet sections 3, 4, 7 and 11
   * - W11
     - Without vddl the rst and inj_rst shifters came up with out high,
       closing the pixel reset; the powerup bench's 20 fF on every output
       hid it.
     - minor
     - A 2/2 um NMOS gate on rst_hv and inj_rst_hv; the powerup bench runs
       the whole column (failure note "Pixel reset and injection reset
       closed when vdda rises without vddl").
     - own row powerup_safe at every corner; the 18 crossings at commit
       411adfb

5 Review of the next-stage plan
-------------------------------

The plan for the offset in operation, the clamp and the drawn pixel was
read against the specification, the netlists and the kit's mismatch
constants before design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - X1
     - One shared reference refreshing N columns' vbn would lose the fast
       wake.
     - blocking
     - Each column keeps its own share of the bias chain, so the current,
       the refresh and the ready line scale with the column count, and the
       column's power keeps its share. In the CI run wake is 246 to 293 ns, the 1 s wake 332 to 622 ns
       and wake at ss, 3.0 V, 85 C 285 ns, against 1000 ns.
     - wake bench at every corner with its 1 s case; rows wake,
       wake_after_1s, wake_ss_hot, startup, active_power
   * - X2
     - Enlarging one pair of the bias chain cannot meet the vbn budget.
     - major
     - The shared reference was chosen: only the sink's own threshold
       differs from column to column.
     - offset bench (vbn_mv), offset rows
   * - X3
     - A two-row mean sits at the limit if the pixel's part is large.
     - major
     - The pixel fixed-pattern noise is judged apart from the column's own
       offset, by a bench of two drawn pixels on one column line (finding
       Y1).
     - row pixel_fpn
   * - X4
     - The clamp's window closes at ss and 3.0 V.
     - major
     - A wide clamp in weak inversion, enabled with select, its gate from a
       replica pixel on a replica sink, with a row for its margin to the
       sink edge at ss, 3.0 V, 85 C and a row on its INL shift. The clamp level stands 52 mV above the sink edge at ss, 3.0 V,
       85 C, and moves INL by at most 0.0087 % of full scale.
     - rows clamp_margin and clamp_inl; failure note "Clamp level under the
       sink cascode's edge at ss"
   * - X5
     - The CI time budget did not add up.
     - major
     - The budget was rebuilt from the time of every run in a clean-clone
       CI run (README, Benches). An offset sample takes about 58 s at tt and
       124 s at ss_cold, half of all CPU time, so the corner offset row
       takes 10 samples a corner. The own rows are ordered with the longest
       runs first, and the model bench runs its chain read beside its block
       runs. The CI run took 1399 s on 8 cores (commit 39ea5c0).
     - CI time in the README (Results)

6 Review of the offset, clamp and drawn-pixel landing
-----------------------------------------------------

The landing that built the clamp, the offset bench in operation and the drawn
pixel and injection row was read with the frame waveforms of its CI run and
with decks run on copies of the project. The table gives each finding with
its fix and the run that covers it. The figures are from the CI run named in
the README (Results).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The offset figure was mostly the read pixels' own spread, and the
       rest of the array was a controlled source copying col.
     - blocking
     - The offset rows judge the column's own offset, what every pixel of
       the column shares: the two read rows are copies of the drawn pixel
       whose devices take no draw (mm_ok = 0), and the sink, clamp, core,
       injection row, fifteen load rows and the rest of the array keep
       theirs. The rest of the array is four merged groups of 32 columns in
       bench/array_group.sp, each with its own sink, clamp, amplifier
       devices on vbn and vcn, two read rows on their own drivers and 32
       columns' line and Cin. The pixels' own spread is its own row.
     - rows offset_sigma and offset_sigma_corners (30 samples a corner),
       pixel_fpn (30 samples a corner)
   * - Y2
     - The column rested at 0 V between reads, and the amplifier railed.
     - major
     - The clamp is on whenever the column is powered, so col rests at the
       clamp level, and az closes again as the select opens. The clamp's
       gate is held at vss in power-down, so col comes to rest from below
       at the release (failure note "Rest clamp lifting col at the
       release").
     - rows aout_over, aout_rest, x_kick, the wake rows, and vcn_kick,
       vcn_kick_az and vbn_kick, which stand in signoff/pending with three
       recorded attempts each (failure note "vcn kicked as aout returns to
       auto-zero"; vbn moves 1.57 mV at ss_cold since the clamp's detector
       was added)
   * - Y3
     - ngspice's GMIN discharged the photodiode by about 1 mV/us.
     - major
     - Every configuration sets gmin to 1e-15, and every figure was remade.
       The 19.4 mV by which row b read under row a came 14.7 mV from the
       reset-held read before the release, whose SF source level coupled
       into fd of row a, and 4.9 mV from GMIN; with both removed and both
       rows on identical drivers the rows agree within 0.013 mV (datasheet,
       section 7).
     - row dark_hold at ff_hot
   * - Y4
     - overexposed_memory and clamp_inl missed at hot crossings.
     - major
     - The reset sample closes at cycle 22 in place of 30, so Cr has 1.2 us
       to forget the last read (failure note "Memory of the last read in
       the reset sample at 85 C"). The clamp carries a replica clamp and a
       detector that turns it off once col stands above its level (failure
       note "Clamp current at the lowest full-swing col at 85 C"), and the
       clamp-off reads of the transfer bench are taken at the same swings
       (failure note "Clamp INL judged against reads of another swing").
     - rows overexposed_memory_hot (ss, 3.0 V, 85 C), clamp_inl_hot
       (ff, 3.0 V, 85 C), the table of corner crossings
   * - Y5
     - The single-cell benches use an ideal sink, and injrow_gate cannot
       fail.
     - major
     - The sink and the clamp are drawn (layout/csink.py, layout/clamp.py),
       each signed off alone, and every bench of the column simulates them
       extracted. The pixel and injection-row benches load col with the
       drawn sink on the bench bias source, and injrow_gate gave way to the
       injection row's follower gain from tp to col.
     - rows pixel_gain, injrow_gain, csink_out, clamp_level; the column's
       rows on the extracted sink and clamp
   * - Y6
     - offset_sigma_corners had gone from 30 to 10 samples a corner.
     - major
     - 30 samples a corner again, the bench made cheaper (trtol = 1 with a
       10 ns step, failure note "Offset samples that moved with the time
       step", and no reset-held read).
     - row offset_sigma_corners
   * - Y7
     - A step of the mean inside a level went unnoticed by the reduction.
     - minor
     - The reduction finds steps by a stated rule, splits the level and
       names the level, read and size (datasheet, section 6).
     - tests/test_reduce.py, steps at 10, 50 and 90 % of a level, 0.3, 1
       and 5 mV, both signs, two levels, both orders
   * - Y8
     - The power margin is thin for the next stage.
     - major
     - The amplifier stage runs at 14 uA in place of 24, the v_ref string at
       3 uA in place of 6 and the PMOS cascode bias at 2 uA in place of 3.
       The reference keeps its x10 gain, so the wake is unchanged.
     - rows active_power_cut (at most 160 uW at tt), read_noise_cut (at
       most 150 uV at every CI corner), wake, wake_after_1s, wake_ss_hot,
       stability_amp, stability_az, amp_saturation
   * - Y9
     - A pixel brighter than the bench's stopped the overexposure run.
     - major
     - ngspice's sidewall charge of the kit's n-well diode steps under
       forward bias, so no time step crosses it (failure note "Transient
       stopped where the photodiode forward-biases"). The bench photodiode
       for overexposure is the kit diode rebuilt with each sidewall in its
       own element, and the bench reads a pixel discharged at 10 nA from
       0 V to its forward limit at every corner.
     - rows bright_col and bright_output

7 Review of the plan for the column at rest
-------------------------------------------

The plan for the column at rest, the offset as the specification means it
and the photodiode's leak was read before design. The table gives each
finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A rest clamp enabled at release costs the wake.
     - blocking
     - The clamp's gate is held at vss in power-down, and the replica's
       select opens there so that the hold draws no current (failure
       notes "Rest clamp lifting col at the release" and "Replica current
       through the rcl pull-down in power-down").
     - rows wake, wake_after_1s, wake_ss_hot, pd_current
   * - Z2
     - The offset bench's array would still kick, on too little load.
     - major
     - Each group carries a merged clamp, the amplifier devices on vbn and
       vcn, and its columns' line and Cin.
     - rows offset_sigma, offset_sigma_corners
   * - Z3
     - 160 uW cannot come from the bias reference.
     - major
     - The reference keeps its x10 gain, and the cut comes from the
       amplifier stage, the v_ref string and the PMOS cascode bias.
     - rows active_power_cut, read_noise_cut and the wake rows
   * - Z4
     - gmin explains only a quarter of row b's drop.
     - minor
     - Separated by runs: 14.7 mV from the reset-held read, 4.9 mV from
       gmin (finding Y3).
     - datasheet, section 7
   * - Z5
     - The CI budget's 40 CPU-s a sample was out of reach.
     - major
     - The budget is set from the times of every run of the CI run, which
       the README gives bench by bench.
     - CI time in the README (Results, Benches)
