# Ambient column readout

The ambient column readout is one column of a 3.3 V global-reset image sensor
on IHP SG13G2, built from sg13_hv MOS devices, cap_cmim capacitors and rhigh
resistors. A three-transistor pixel drives the column line through an NMOS
source follower (SF). A capacitive-feedback amplifier of gain 2 with auto-zero
amplifies the column step, and a two-capacitor sample-and-hold keeps the signal
and reset levels for correlated double sampling (CDS). A cascoded NMOS sink
biases the column, a test-injection row lets a production tester drive an SF
gate through a transmission gate, and a 1.2 V sequencer drives every switch
through level shifters. The column powers down between frames.

```
  bench photodiode            tester pin tp
        |                          | hv TG (inj_tg)
  fd -[pixel3t x16]--+---col---+--[injrow]
                     |         |
                  [csink]     Cin = 2 Cu               Cf = Cu
                     |         |                 az: plate to v_ref
                    vbn, vcn -> x --[colamp: PMOS CS, cascodes, long-L NMOS load]--> aout
                               |____ AZ switch (az) ____ afb                        |
                                                                 shs TG -> Cs (cds_s)
                                                                 shr TG -> Cr (cds_r)
  sequencer (1.2 V) -> kit buffers -> level shifters -> pd bias_fast az shs shr sel rst
                                                        inj_sel inj_rst inj_tg
```

The pixel has no transfer gate, so each read takes the signal sample first and
the reset sample second, both with the SF gate driven. The CDS output
V(cds_s) - V(cds_r) is the SF gate swing times A_sf x 2, about 1.66.

## 1 Results

The table below gives each row of the specification with its limit and the
figure at each corner. All figures come from the schematic netlists (no layout
is drawn yet), from one run of `.ci/run` (`signoff run signoff/column.toml`) on
a clean clone at the commit that added this table. A dash marks a corner that
the row does not name.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| read_noise (uV rms at the SF gate) | at most 600 | 116.6 | 102.6 | 134.0 | met |
| read_noise_stretch (uV) | at most 400 | 116.6 | 102.6 | 134.0 | met, stretch |
| gain_typ, gain_highest, gain_lowest (V/V) | spread within 3 % | 1.664 | 1.645 | 1.679 | met, spread +0.92 % and -1.14 % |
| inl (% of full scale) | at most 1 | 0.054 | 0.074 | 0.029 | met |
| wake (ns) | at most 1000 | 504 | 732 | 503 | met |
| wake_stretch (ns) | at most 500 | 504 | 732 | 503 | missed, stretch |
| startup (ns) | at most 10000 | 1161 | 1196 | 1037 | met |
| offset_sigma (mV, 30 samples) | at most 1 | 0.261 | - | - | met |
| inject_match (%) | at most 1 | 0.022 | 0.009 | 0.024 | met |
| active_power (uW) | at most 200 | 163.1 | - | - | met |
| pd_current (nA) | at most 100 | - | - | 37.6 | met |
| stability_amp (deg) | at least 60 | 105.2 | 100.4 | 104.7 | met |
| stability_az (deg) | at least 45 | 87.0 | 84.7 | 89.2 | met |
| function_typ (V/V) | 1.4 to 2.0 | 1.635 | - | - | met |
| function (V/V) | 1.3 to 2.1 | 1.635 | 1.618 | 1.646 | met |
| model_agreement | at most 2 mV | - | - | - | not built |
| logic_bench, flow_violations, slack_setup, slack_hold | | - | - | - | not built |

The project adds rows of its own for findings of the design review.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| select_triode (col slope at reset level over slope at lowest signal) | at least 0.9 | 0.985 | 0.983 | 0.985 |
| wake_after_1s (ns, release after 1 s of power-down) | at most 1000 | 504 | 813 | 757 |
| sequence_states (hv outputs off their expected state) | 0 | 0 | 0 | 0 |
| break_before_make (ns, shs to inj_tg) | at least 99 | 100.1 | 100.1 | 100.0 |
| level_shift_hard (pull-down over latch current, vdd 3.6 V) | at least 2 | - | 4.96 | - |

The last line of `signoff run signoff/column.toml` is SIGNOFF OPEN: every item
that fails is on the pending list, signoff/pending, which CI prints. Only a last
line of SIGNOFF PASS is signed off.

## 2 Use

The whole column at typical, running one frame under the sequencer and printing
the CDS output and the frame figures:

```
make frame
```

The tests, as CI runs them (the measurement tests, then the whole sign-off):

```
make test
```

The project needs these tools on the path: `signoff` (the sign-off command,
which judges every row), ngspice 45 with XSPICE d_cosim, Icarus Verilog, GNU
make and Python 3 with pytest. The PDK is taken from `$PDK_ROOT` (ihp-sg13g2).
`.ci/run` installs make and rsync from Debian and pytest from PyPI.

## 3 Blocks and ports

Each block is one hand-written subcircuit in ip/. The listed leaf cells for
sign-off are pixel3t, injrow, csink and core. The table gives the ports as
built; vcn, afb and x were added to the plan's ports.

| Block | File | Ports |
|---|---|---|
| pixel3t | ip/pixel3t.sp | fd col sel rst_n vdda vss |
| injrow | ip/injrow.sp | tp col sel rst_n tg tg_n vdda vss |
| csink | ip/csink.sp | col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss |
| colamp | ip/colamp.sp | col aout afb x vbn vcn az_hv az_hv_n pd_hv pd_hv_n vdda vss |
| cds | ip/cds.sp | aout cds_s cds_r shs_hv shs_hv_n shr_hv shr_hv_n vdda vss |
| lvlshift | ip/lvlshift.sp | in out out_n vddl vdda vss |
| core | ip/core.sp | col vbn vcn aout afb x cds_s cds_r, hv outputs (sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n pd_hv pd_hv_n fast_hv fast_hv_n), logic inputs (pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg), vdda vddl vss |
| column | ip/column.sp | vdda vddl vss ibias tp fd pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg cds_s cds_r |

The amplifier output aout and the feedback side afb are separate pins of
colamp and core, joined in column.sp, so that the loop can be broken on the
core's pins. vcn is the cascode gate line that csink makes from the bias
current and pulls to vss in power-down. The sequencer is rtl/sequencer.sv.

## 4 Amplifier sizing

The amplifier is sized by input-referred noise budgeting, following the
common-source expressions of the reference lecture (Noise Part 2, Example 3):

v²_in = 4kTγ/gm1 · (1 + gm4/gm1) + K_p/(C_ox (WL)_1 f) + (gm4/gm1)² · K_n/(C_ox (WL)_4 f)

M1 is a 256/0.5 um PMOS at 24 uA in weak inversion, and the load M4 is a
24/8 um NMOS at a gate overdrive near 0.43 V, so gm4/gm1 stays near 0.23. The
noise bench prints these figures from its operating point in the amplify state.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 (mS) | 0.481 | 0.533 | 0.422 |
| gm4 (mS) | 0.112 | 0.119 | 0.103 |
| gm4/gm1 | 0.234 | 0.223 | 0.243 |
| β = Cf/(Cin + Cf + Cx) | 0.293 | 0.295 | 0.290 |
| thermal term at x, formula with γ = 2/3 (nV/√Hz) | 5.32 | 4.62 | 6.23 |
| thermal term at x, M1 and M4 from .noise (nV/√Hz) | 4.91 | 4.23 | 5.93 |
| 1/f term at x at 1 kHz, M1 and M4 from .noise (nV/√Hz) | 43.3 | 40.9 | 46.0 |
| pixel SF 1/f at 1 kHz, referred to its gate (nV/√Hz) | 464 | 435 | 495 |

The read noise is dominated by the SF's own thermal and 1/f noise and by the
sampled kT/C of Cs and Cr (55 uV at tt). The figures are from the run of
section 1.

## 5 Benches

Each bench is a plain ngspice deck in bench/, and each prints its figures as
`name = number`. The bench models (photodiode, tester pin, bias source, ADC
load) are in bench/models.sp, and the shared measurement functions in
bench/measure.sp. The CPU times below were measured with `signoff sim` at tt on
one thread.

| Bench | What it runs | Figures | CPU (s) |
|---|---|---|---|
| noise | .noise in the amplify state, pixel and injection paths, CDS weighting | vn_sfg_uv, vn_inj_uv, gm1, gm4, β | 7 |
| loop | Tian probe between aout and afb, auto-zero and amplify phases | pm_az_deg, pm_amp_deg, β, saturation margins | 6 |
| transfer | nine reads over the swing | gain, inl_pct, a_sf, aout_lowest_v | 74 |
| frame | whole column with the sequencer in d_cosim, one cold frame | gain | 69 |
| wake | release after 10 ms and 1 s of power-down, cold start | settle_ns, settle_1s_ns, startup_ns, vbn_err_1us_mv | 60 |
| offset | one read with the reset held, 30 mismatch samples | cds_offset_mv | 227 for 30 |
| inject | two pixel and two injection reads | gain_match_pct | 36 |
| power | one read, then power-down | active_uw, pd_na | 6 |
| pixelsweep | DC sweep of a pixel with the sink | slope_ratio | 2 |
| lvlshift | level shifter flips and contention ratio | pull_ratio, flip delays | 3 |
| sequence | sequencer through kit buffers and level shifters | bad_values, edge gaps | 37 |

The wake bench steps the power-down hold at 1 us (100 us for the 1 s hold)
with a breakpoint at the release. The whole `.ci/run` on a clean clone took
176 s of wall time and 18 to 20 min of CPU on 8 cores, in each of two runs.

## 6 Open items

signoff/pending lists every figure not yet met and every part not yet built:
the Python model, the logic bench and flow of the sequencer, the drawn core,
the planted layout, logic and model faults, the datasheet, the test mode, and
a defined level-shifter state without vddl. Design failures met so far and their fixes are in doc/notes/, and the
review findings with the runs that cover them are in doc/design_review.rst.
