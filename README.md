# Ambient column readout

The ambient column readout is one column of a 3.3 V global-reset image sensor
on IHP SG13G2, built from sg13_hv MOS devices, cap_cmim capacitors and rppd
resistors. A three-transistor pixel drives the column line through an NMOS
source follower (SF). A capacitive-feedback amplifier of gain 2 with auto-zero
amplifies the column step, and a two-capacitor sample-and-hold keeps the signal
and reset levels for correlated double sampling (CDS). A cascoded NMOS sink
biases the column, a test-injection row lets a production tester drive an SF
gate through a transmission gate, and a 1.2 V sequencer drives every switch
through level shifters. The column powers down between frames. A clamp holds
the column line at a rest level between reads and under an overexposed pixel,
and the amplifier stays in auto-zero whenever no read is in progress. The bias
lines vbn and vcn are tied
across the array, so that the columns' bias chains act as one reference.
Every analog block of the column is drawn (the core with the amplifier,
sampler and level shifters, the pixel, the injection row, the sink and the
clamp), and every bench simulates them from their extracted netlists.

```
  bench photodiode            tester pin tp
        |                          | hv TG (inj_tg)
  fd -[pixel3t x16]--+---col---+--[injrow]
                     |         +--[clamp] (powered, replica on vbn, vcn)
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
figure at each CI corner. The figures are from one run of `.ci/run` on a
clean clone at commit 411adfb (`signoff run signoff/column.toml`). Every
bench simulates the core, the pixels, the injection row, the sink and the
clamp from their extracted layouts. The frame, sequence and test-mode rows
also simulate the kit's buffer sg13g2_buf_1 from its SPICE netlist, so
signoff labels them "on the schematic". The model, logic and flow rows are
judged at one corner, as the specification states them. The crossings of
process, supply and temperature were not run again after the sink and the
clamp were drawn; the table of corner crossings (Corner crossings, section 1)
is the earlier run at commit beca2e7.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| read_noise (uV) | at most 600 | 114.7 | 100.9 | 129.7 | met |
| read_noise_stretch (uV) | at most 400 | 114.7 | 100.9 | 129.7 | met, stretch |
| gain_typ (V/V) | at least 1 | 1.661 | - | - | met |
| gain_highest (V/V) | at most 3 | 1.661 | 1.643 | 1.677 | met |
| gain_lowest (V/V) | at least 1 | 1.661 | 1.643 | 1.677 | met |
| inl (% FS) | at most 1 | 0.0673 | 0.0754 | 0.0390 | met |
| wake (ns) | at most 1000 | 729.0 | 727.3 | 805.2 | met |
| wake_stretch (ns) | at most 500 | 729.0 | 727.3 | 805.2 | missed, stretch |
| startup (ns) | at most 10000 | 9729 | 9705 | 9824 | met |
| offset_sigma (mV) | at most 1 | 0.693 | - | - | met |
| inject_match (%) | at most 1 | 0.0041 | 0.0028 | 0.0067 | met |
| active_power (uW) | at most 200 | 146.4 | - | - | met |
| pd_current (nA) | at most 100 | - | - | 32.66 | met |
| stability_amp (deg) | at least 60 | 121.0 | 117.1 | 118.3 | met |
| stability_az (deg) | at least 45 | 105.0 | 99.97 | 105.2 | met |
| function_typ (V/V) | at least 1.4, at most 2 | 1.638 | - | - | met |
| function (V/V) | at least 1.3, at most 2.1 | 1.638 | 1.621 | 1.652 | met |
| model_agreement (mV) | at most 2 | 0.236 | - | - | met |
| logic_bench (count) | at most 0 | 0 | - | - | met |
| flow_violations (count) | at most 0 | 0 | - | - | met |
| slack_setup (ns) | at least 0 | 4.714 | - | - | met |
| slack_hold (ns) | at least 0 | 0.135 | - | - | met |

The gain stays within +0.93 % and -1.09 % of its typical value over the CI
corners (goals gain_spread_up_pct and gain_spread_down_pct, at most 3 %).
Active power at tt is 146.4 uW, under the project's own row of 160 uW, with
the amplifier stage at 14 uA. At a select's closing vcn moves 19.6, 31.2 and
10.5 mV and vbn 0.52, 1.90 and 0.57 mV (tt, ss_cold, ff_hot), and at its
opening, where az closes, vcn moves 39.6, 39.1 and 54.8 mV.

stability_az and stability_amp come from the loop bench with shs closed, so
Cs loads aout. The read sequence runs auto-zero with shs open, and there the
auto-zero margin is 75.6 to 79.7 deg with the row selected and 89.8 to
93.1 deg between reads. With both sample switches open, as between the two
samples, the amplify margin is 76.6 to 79.1 deg (loop bench with shs held
open at the CI corners, signoff sim at commit 6fd6e54).

The wake rows are slower than with the sink's schematic (263 ns at tt): the
end of bias_fast at 700 ns kicks the sink's mirror through the wiring of the
drawn sink's fast and pd lines, so the wake takes 729 to 805 ns at the CI
corners, within the 1000 ns row but over the 500 ns stretch, and 1084 ns at
ss, 3.0 V, 85 C, over its own 1000 ns row (signoff/pending, failure note
"Wake delayed by the drawn sink's switched lines"). The first power-up takes
9.7 to 9.8 us against the 10 us row for the same reason. The wake figures
hold for a power-down of at most 1 s (known limits).

The column offset is the part of the dark level that every pixel of a column
shares. The offset bench reads a dark row as the sequencer runs it, with a
read row that is a copy of the drawn pixel without mismatch draws, so its
figure is the spread of the sink, clamp, core, injection row, load rows and
the rest of the array (four merged groups of 32 columns on the shared bias
lines). One read gives it, since a second row without draws reads the same
column (10 samples at tt gave 0.521 mV for one read and 0.509 mV for the mean
of two). The pixels' own spread is the row pixel_fpn below. A user's two-row
dark image carries both: the mean of two dark rows whose pixels keep their
draws is 0.790 mV sigma at the CDS output at tt (30 samples at commit
d0e2426, `make mismatch`, not run again for this release).

The project adds rows of its own for findings of the design review.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| model_frames (mV) | at most 2 | 0.318 | - | - | met |
| model_frames_10ms (mV) | at most 2 | 0.282 | - | - | met |
| cf_plate_hot (V) | at least 0.1 | - | - | 0.133 (ff, 3.0 V, 85 C) | met |
| testmode_line (mV) | at most 2 | 1.675 (worst of seven parts) | - | - | met |
| testmode_wait (mV) | at most 1 | 0.421 (worst of seven parts) | - | - | met |
| wake_ss_hot (ns) | at most 1000 | - | 1084 (ss, 3.0 V, 85 C) | - | open, signoff/pending |
| clamp_margin (V) | at least 0.05 | - | 0.0541 (ss, 3.0 V, 85 C) | - | met |
| overexposed_col (V) | at least 0 | 0.988 | 0.676 | 1.340 | met |
| overexposed_x (V) | at most 0.4 | 0.168 | 0 | 0.346 | met |
| overexposed_output (ratio) | at least 1 | 1.438 | 1.458 | 1.367 | met |
| overexposed_memory (mV) | at most 0.2 | 0.069 | 0.094 | 0.069 | met |
| clamp_inl (% FS) | at most 0.01 | 0.0012 | 0.0067 | 0.0004 | met |
| bright_col (V) | at least 0 | 0.988 | 0.676 | 1.340 | met |
| bright_output (ratio) | at least 1 | 1.438 | 1.458 | 1.367 | met |
| overexposed_memory_hot (mV) | at most 0.2 | - | 0.096 (ss, 3.0 V, 85 C) | - | met |
| clamp_inl_hot (% FS) | at most 0.01 | - | - | 0.0054 (ff, 3.0 V, 85 C) | met |
| select_triode (ratio) | at least 0.9 | 0.992 | 0.995 | 0.990 | met |
| wake_after_1s (ns) | at most 1000 | 729.2 | 728.3 | 941.7 | met |
| sequence_states (count) | at most 0 | 0 | 0 | 0 | met |
| break_before_make (ns) | at least 99 | 99.94 | 100.08 | 100.10 | met |
| amp_saturation (V) | at least 0.1 | 0.162 | 0.183 | 0.140 | met |
| dark_hold (mV) | at most 4 | - | - | 2.616 | met |
| vcn_kick (mV) | at most 30 | 19.59 | 31.14 | 10.51 | open, signoff/pending |
| vcn_kick_az (mV) | at most 30 | 39.58 | 39.10 | 54.79 | open, signoff/pending |
| vbn_kick (mV) | at most 1 | 0.522 | 1.903 | 0.570 | open, signoff/pending |
| aout_over (V) | at most 0.1 | 0.0026 | 0.0002 | 0.0046 | met |
| aout_rest (V) | at least 0.3 | 0.576 | 0.694 | 0.436 | met |
| x_kick (V) | at most 0.4 | 0.0029 | 0.0003 | 0.0051 | met |
| level_shift_hard (ratio) | at least 2 | - | 4.956 (ss, 3.6 V, -20 C) | - | met |
| sf_flicker (uV) | at most 100 | 52.98 | - | - | met |
| powerup_safe (count) | at most 0 | 0 | 0 | 0 | met |
| offset_sigma_corners (mV) | at most 1 | - | 0.660 | 0.747 | met |
| pixel_fpn (mV) | at most 1 | 0.538 | 0.506 | 0.594 | met |
| active_power_cut (uW) | at most 160 | 146.4 | - | - | met |
| read_noise_cut (uV) | at most 150 | 114.7 | 100.9 | 129.7 | met |

The drawn cells are signed off alone as well, each with DRC, LVS and a
capacitance-only extraction and one row on that block (`signoff run` of
signoff/pixel3t.toml, injrow.toml, csink.toml, clamp.toml and core.toml, same
CI run). The pixel and the injection row load col with the drawn sink on the
bench bias source.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pixel_gain (V/V, follower gain of the extracted pixel, fd to col, on the drawn sink) | 0.78 to 0.90 | 0.8327 | 0.8240 | 0.8401 |
| injrow_gain (V/V, follower gain of the extracted injection row, tp to col, on the drawn sink) | 0.78 to 0.90 | 0.8322 | 0.8233 | 0.8398 |
| csink_out (%, change of the extracted sink's current from col = 1.0 V to 2.0 V) | at most 0.5 | 0.027 | 0.024 | 0.033 |
| clamp_level (mV, col against the replica's nr, the extracted clamp alone on 8 uA) | -10 to 20 | -0.25 | -0.25 | -0.27 |
| core_gain (V/V, the core alone, col to aout, signoff/core.toml) | 1.95 to 2.02 | 1.993 | 1.994 | 1.988 |

The planted faults are each caught: a v_ref cascode gate on the rail (netlist
and layout) by pd_current, the SF at a tenth of its area (schematic and
layout) by sf_flicker and by read_noise_cut, a Cf plate joined to col by LVS
of the core, and a level wait on the first synchroniser flop by
logic_bench.

`signoff run signoff/column.toml` ends with SIGNOFF OPEN, its only open items
the four rows in signoff/pending (wake_ss_hot, vcn_kick_az, vcn_kick and
vbn_kick), and `signoff run` of signoff/core.toml, pixel3t.toml, injrow.toml,
csink.toml and clamp.toml each end with SIGNOFF PASS. Only a last line of
SIGNOFF PASS is signed off, so the column is not signed off while those rows
are open. The whole `.ci/run` took 1527 s of wall time on a clean clone with
8 cores and an empty HOME (1273 s of it the column's rows and 172 s its
planted faults), within the 30 minutes of CI.

## 2 Use

The tests, as CI runs them (the unit tests, the layouts and their rule
figures, then the six sign-off configurations):

```
make test
```

The whole column at typical, running one frame under the sequencer:

```
make frame
```

A test-mode record, one line a read with the columns `level,swing_v,read,cds_v`,
is reduced to the gain and the read noise at the SF gate by:

```
python3 -m model.reduce RECORD
```

Reads that are not stationary within their level, such as the first reads
after a level change that the tester had not yet settled, are left out and
named by level and read number, and a level that loses more than 10 % of its
reads refuses the record. A step of the mean inside a level, as a range change
of the tester gives, splits the level at that read and is named with its size,
and a level with more than two steps refuses the record. The rules are given
in the datasheet (section 6).

| Target | What it does |
|---|---|
| `make layout` | draws the core, the pixel, the injection row, the sink and the clamp into build/gds/ (layout/core.py, pixel3t.py, injrow.py, csink.py and clamp.py in KLayout), and makes the offset bench's read row from the pixel's extraction |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core, sink and clamp, on a 3 x 3 array of pixels and on three injection rows side by side |
| `make plot` | writes doc/core_layout.png, pixel3t_layout.png, injrow_layout.png, csink_layout.png and clamp_layout.png |
| `make logic` | runs the sequencer's Icarus testbench and reset test |
| `make flow` | places and routes the sequencer with the kit's stock OpenROAD flow (build/flow) |
| `make testmode` | draws a test-mode record from the model at tt (eight levels, 1000 reads each, seed 1) into build/testmode/record.csv and reduces it |
| `make model-params` | runs the model bench at tt and copies its fitted parameters to model/params_tt.json |
| `make datasheet` | runs the model, wake and frame benches at tt and writes the datasheet's plots into doc/, and runs the power branches on the schematics |
| `make crossings` | runs the short benches at every crossing, the frame bench at three of them and the mismatch run, and writes doc/corners.rst (70 min on 8 cores at commit beca2e7, with other runs beside it part of the time; with the sink and the clamp drawn it would take over three hours) |
| `make mismatch` | 10 fixed-seed mismatch samples of the transfer bench at tt, and 30 of the dark-read bench (two dark rows whose pixels keep their draws) |

The project needs these tools on the path: `signoff` (the sign-off command,
which judges every row), ngspice 45 with XSPICE d_cosim, Icarus Verilog,
KLayout, OpenROAD and Yosys with the kit's stock flow under `$FLOW_HOME`, GNU
make and Python 3 with pytest, numpy and the klayout module (matplotlib for
`make datasheet`). The PDK is taken from `$PDK_ROOT` (ihp-sg13g2). `.ci/run`
installs make and rsync from Debian and pytest, numpy and klayout from PyPI.

The datasheet is doc/datasheet.rst.

## 3 Blocks and ports

Each block is one hand-written subcircuit in ip/. The listed leaf cells for
sign-off are pixel3t, injrow, csink, clamp and core. The table gives the ports
as built.

| Block | File | Ports |
|---|---|---|
| pixel3t | ip/pixel3t.sp | fd col sel rst_n vdda vss |
| injrow | ip/injrow.sp | tp col sel rst_n tg tg_n vdda vss |
| csink | ip/csink.sp | col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss |
| clamp | ip/clamp.sp | col pd_hv pd_hv_n vbn vcn vdda vss |
| colamp | ip/colamp.sp | col aout afb x vbn vcn az_hv az_hv_n pd_hv pd_hv_n vdda vss |
| cds | ip/cds.sp | aout cds_s cds_r shs_hv shs_hv_n shr_hv shr_hv_n vdda vss |
| lvlshift, lvlshift_set | ip/lvlshift.sp | in out out_n vddl vdda vss |
| core | ip/core.sp | col vbn vcn aout afb x cds_s cds_r, hv outputs (sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n pd_hv pd_hv_n fast_hv fast_hv_n), logic inputs (pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg), vdda vddl vss |
| column | ip/column.sp | vdda vddl vss ibias vbn vcn tp fd pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg cds_s cds_r |

The amplifier output aout and the feedback side afb are separate pins of
colamp and core, joined in column.sp, so that the loop can be broken on the
core's pins. vcn is the cascode gate line that csink makes from the bias
current and pulls to vss in power-down.

vbn and vcn are pins of the column and are tied to the same lines of every
other column of the array. Each column keeps its own bias chain, fed with its
own 1 uA, so the chains act as one reference with the column count's current,
refresh and ready drive, and only the sink's own threshold differs from
column to column. The offset bench stands in for the rest of the array with
four merged groups of 32 columns (bench/array_group.sp), each carrying every
device of a column that sits on vbn or vcn. A column used alone draws and
wakes as one column of the array, but its dark level carries its own bias
chain's spread: the offset bench without those groups gave 4.59 to 4.93 mV
sigma over the CI corners (30 fixed-seed samples at each, signoff sim at
commit 6fd6e54), so the offset rows hold in the array alone.

The clamp (ip/clamp.sp) holds col at a level taken from a replica pixel (fd
0.1 V under vdda) on a replica sink, through a wide device in weak inversion.
It is on whenever the column is powered, so col rests at the clamp level
between reads and the sink cascode stays in saturation, and it is off through
a read as long as the pixel holds col above that level. In power-down its gate
is held at vss, so at the release col comes to rest from below. It draws the
replica's 1 uA while powered.

The sequencer (rtl/sequencer.sv) runs a frame or, with test high at start, the
eight-level test mode. Its module sequencer_core has the ports clk, rst_n,
start, test and ready (the tester's ready, through two flops) in, and the ten
switch controls, inj_level[2:0], strobe and done out. The wrapper sequencer
packs them into one input and one output vector for d_cosim, and its
parameter N_READS (1000) sets the reads a level. az closes again on the clock
where the select opens, one clock after the reset sample, so the amplifier
rests in auto-zero between reads instead of railing. From 0.2 to 0.7 us after
each global reset release shs and shr close together, so Cs and Cr start every
frame's pixel read at the auto-zero level of aout.

The bias line vbn is held on 1 pF through power-down. A ready line in csink
keeps it apart from the reference until the reference mirror conducts again
after the release, and bias_fast then bypasses the filter for 700 ns. Every
level shifter comes up in its safe state when vdda rises without vddl (pd
asserted, every switch open), and draws no current in either state. rst_hv
and inj_rst_hv drive nothing while their complements carry the 100 fF row
lines, so each carries the gate of a 2/2 um NMOS; without it those two
shifters came up with out high (failure note "Pixel reset and injection
reset closed when vdda rises without vddl").

## 4 Amplifier sizing

The amplifier is sized by input-referred noise budgeting, following the
common-source expressions of the reference lecture (Noise Part 2, Example 3):

v²_in = 4kTγ/gm1 · (1 + gm4/gm1) + K_p/(C_ox (WL)_1 f) + (gm4/gm1)² · K_n/(C_ox (WL)_4 f)

M1 is a 256/0.5 um PMOS at 14 uA in weak inversion, and the load M4 is a
14/8 um NMOS at a gate overdrive near 0.43 V, so gm4/gm1 stays near 0.21.
The cascodes M2 and M3 run at the sink's 0.25 uA/um. v_ref (vdda - 0.6 V,
3 uA through 200 kohm), the M1 drain level (2 uA through 150 kohm) and the
vcn offset are rppd drops, which hold within 11 % over process and
temperature. The stage ran at 24 uA before active power was cut to 160 uW;
the read noise rose by about 2.5 uV at each CI corner.

The table gives the figures of the CI run of section 1. gm and the thermal and
1/f terms at x come from a schematic replica of the amplifier at the core's
bias (bench/replica.sp), because the extracted core has no device names. β
comes from the extracted core, and the open-loop gain A from the loop bench in
the amplify state at mid-swing.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1 (mS) | 0.311 | 0.348 | 0.271 |
| gm4 (mS) | 0.066 | 0.069 | 0.060 |
| gm4/gm1 | 0.212 | 0.200 | 0.223 |
| β = Cf/(Cin + Cf + Cx) | 0.308 | 0.311 | 0.305 |
| A at 100 Hz | 27793 | 34369 | 16238 |
| thermal term at x, formula with γ = 2/3 (nV/√Hz) | 6.57 | 5.67 | 7.72 |
| thermal term at x, M1 and M4 from .noise (nV/√Hz) | 6.24 | 5.41 | 7.37 |
| 1/f term at x at 1 kHz, M1 and M4 from .noise (nV/√Hz) | 43.8 | 41.3 | 46.5 |
| sampled kT/C of Cs and Cr, at the SF gate (uV) | 54.8 | 50.8 | 59.4 |
| injection-path read noise (uV) | 117.8 | 105.7 | 132.5 |
| loop gain at low frequency, amplify phase, Tian probe (dB) | 67.8 | 69.0 | 65.6 |

The read noise is dominated by the SF's own thermal and 1/f noise and by the
sampled kT/C of Cs and Cr.

## 5 Layout

The core (colamp, cds and the ten level shifters) is drawn by layout/core.py,
one klayout.db script that places the kit's PCells and draws every wire itself.
The pixel, the injection row, the sink and the clamp are drawn the same way by
layout/pixel3t.py, layout/injrow.py, layout/csink.py and layout/clamp.py. The
scripts share one small module of rule constants and drawing primitives
(layout/kit.py).
Cin (two units) and Cf (one unit) form one row of a 5 x 3 cap_cmim array in
common centroid (Cin Cf Cin) with a ring of dummies. Cs and Cr are each two
half units, cross-coupled in a 2 x 2 centroid inside a 4 x 4 array with a
dummy ring and a vss cross between the units. cds_s and cds_r run on either
side of a vss track and are shielded along their length; a vss Metal2 line
runs between the two sample switches' drops, and the drop of the upper Cs
unit runs down the gap under the vss cross with Metal5 on vss over it, never
under a Cr unit. The extracted coupling from cds_r to cds_s is 0.049 fF
(failure note "Memory of the last read through cds_r to cds_s"). The level
shifters stand in one row of subcells, and the gate loads of rst_hv and
inj_rst_hv sit past its end on its vss rail, reached by Metal4 from the two
shifters' out pins.

![core layout](doc/core_layout.png)

The pixel is drawn at a square pitch P of 8.9 um (79.2 um²), the smallest at
which its three hv devices, their thick-oxide and well spacings and a
photodiode n-well of 25 um² fit. The photodiode n-well is 3.525 by 7.1 um
(25.03 um², 31.6 % of the pixel) and is tied to fd. The kit's LVS does not
extract an n-well to substrate diode as a device, so the cell reserves the
area and the benches keep the photodiode model, the kit's n-well diode of
25 um² with the photocurrent beside it, on fd. Neighbouring photodiode wells are different nets, so they
stand NW.b1 apart, and the row lines run in that gap. Each cell carries its
segment of col (Metal2, top to bottom) and of the row lines sel, rst_n, vdda
and vss (left to right), so that pixels abut in a column and in a row. The
substrate tie runs along the bottom edge of every cell; in a 3 x 3 array of
abutted pixels the farthest N+ area lies 16.35 um inside LU.b's 20 um. The
injection row is drawn at the pixel's pitch, 8.9 by 8.9 um, with its
transmission gate in place of the photodiode, and carries the same col
segment and its row lines (sel, rst_n, vdda, vss, and tp, tg and tg_n of the
tester).

![pixel layout](doc/pixel3t_layout.png) ![injection row layout](doc/injrow_layout.png)

The sink and the clamp are each drawn in a strip two pixel pitches wide
(17.8 um), below the array, with col, vbn, vcn and the power-down lines
leaving at an edge. In the sink, every finger is its own PCell turned on its
side, so that the 8 um gates stack along the strip. The reference diode units
and the sink units interleave in three stacks whose centroids meet in the
middle one, the input diode and its copy form an abba stack, and the PMOS
diode sits in the middle of its ten-unit mirror, each with dummies at both
ends. The 1 pF hold capacitor (15.6 by 42.65 um) lies over the stacks. In the
clamp, the clamp device's 10 um fingers and the replica clamp's two share
three rows with dummies at both ends, the detector pair interleaves as
B B A B B around its tail, and the three sink units on vbn stand in one line
between dummies. The replica's 62.5 kohm is eight rppd segments in series.

| Cell | Size (um) | Area (um²) |
|---|---|---|
| core | about 245 x 173 | 42253 |
| csink | 17.8 x 126.86 | 2258.1 |
| clamp | 17.8 x 94.74 | 1686.4 |
| pixel3t | 8.9 x 8.9 (pitch) | 79.2 at its pitch |
| injrow | 8.9 x 8.9 (pitch) | 79.2 at its pitch |

The column's drawn cells (the core, the sink, the clamp, sixteen pixels and
the injection row at their pitch) take 47544 um².

![sink layout](doc/csink_layout.png) ![clamp layout](doc/clamp_layout.png)

In the column, col is loaded by the extracted segments of the sixteen pixels
and the injection row (3.27 fF a pixel) and by the wiring inside the sink and
the clamp, and the row lines keep estimates of 100 fF (select, reset) and
50 fF (tg, tg_n) for the array's width.

The pictures are drawn by layout/plot.py (`make plot`).
`signoff run signoff/core.toml` (kind analog) checks the kit's DRC, LVS and a
capacitance-only extraction, and holds one row on the core alone, its
closed-loop gain from col to aout in the amplify state. A planted layout fault
(a Cf plate joined to col) must fail LVS. The table gives the figures of the
CI run of section 1.

| Check | Result |
|---|---|
| DRC (kit deck) | no violation |
| LVS | 141 devices and 31 ports match |
| Extraction | capacitance only, 978 fF of wiring |
| Area | 42253 um² (about 245 x 173 um) |
| core_gain (V/V, limits 1.95 to 2.02) | 1.988 to 1.994 over tt, ss_cold and ff_hot |
| Planted fault (Cf plate on col) | caught by LVS |

The project's own measurement of two of the kit's rules on the same layout
(`make rules`, scripts/layout_rules.py) gives the least margins below. A rule
with no qualifying pair of shapes prints so, and has no figure.

| Rule | Least margin (um) |
|---|---|
| LU.b, N+ area outside a well to the nearest substrate tie (20 um) | 2.010 |
| M1.e, Metal1 beside a line wider than 0.3 um (0.22 um) | 0.070 |
| M1.f, Metal1 beside a line wider than 10 um (0.6 um) | no qualifying pair |
| Mn.e, Metal2 to Metal4 beside a line wider than 0.39 um (0.24 um) | no qualifying pair |
| Mn.e, Metal5 beside a line wider than 0.39 um (0.24 um) | 0.660 |
| Mn.f, Metal5 beside a line wider than 10 um (0.6 um) | 2.530 |
| TM2.bR, TopMetal2 beside a line wider than 5 um (5 um) | no qualifying pair |

On a 3 x 3 array of abutted pixels and on three injection rows side by side,
the same script finds LU.b's least margin at 16.350 um and M1.e's at 0.450 um
in both, and no qualifying pair for the other rules. On the sink it finds
LU.b at 8.031 um, M1.e at 0.480 um and Mn.e on Metal5 at 1.810 um, and on the
clamp LU.b at 12.125 um and M1.e at 4.490 um. The Metal5 margin of the
core is the vss Metal5 over the Cs drop in the sample array.

The sequencer core goes through the kit's stock OpenROAD flow (flow/run.py,
flow/config.mk and flow/constraint.sdc) at 10 MHz, with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5 % derate, a hold
margin of 0.1 ns, clock-tree clusters of 8 and the track pitches of 0.48 and
0.42 um. The routed block is given below, from the flow bench of the CI run of
section 1.

| Quantity | Value |
|---|---|
| Standard cells, fill left out | 324 (43 flip-flops) |
| Standard cells with fill | 2443 |
| Cell area | 4724.7 um² |
| Die | 150 x 150 um |
| Routing and DRC violations | 0 |
| Worst setup and hold slack | 4.714 ns and 0.135 ns |

## 6 Benches

Each bench is a plain ngspice deck in bench/, and each prints its figures as
`name = number`. The column under test with its bench sources and loads is
bench/dut.sp, the bench models (photodiode, tester pin, bias source, ADC load)
are in bench/models.sp, and the shared measurement functions in
bench/measure.sp.

The table lists each bench with what it runs, its main figures and the time of
its runs in the clean-clone CI run at commit cfd22fd, taken from the times of
the files in each run's folder; the powerup row, whose bench now runs the
whole column, is from the CI run of section 1. Each ngspice run takes one
thread, and signoff ran eight at once, so a run's time is its CPU time
stretched by the shared memory bandwidth. The runs of the column's rows took
10726 s in all, of which the offset samples took 3767 s and the pixel_fpn
samples 847 s. The drawn sink and clamp, which every bench now simulates
extracted, made the offset and pixel_fpn samples 20 to 150 % slower than with
their schematics.

| Bench | What it runs | Figures | Time of a run (s): tt, ss_cold, ff_hot |
|---|---|---|---|
| noise | .noise in the amplify state, pixel and injection paths, CDS weighting | vn_sfg_uv, vn_inj_uv, gm1, gm4, β, saturation margins | 34, 86, 26 |
| loop | Tian probe between aout and afb, auto-zero and amplify phases, row 0 selected and shs closed | pm_az_deg, pm_amp_deg, amp_gain_100hz, β | 11, 24, 8 |
| transfer | nine reads over the 0.8 V swing, and the same swings with the clamp's gate pulled to vss | gain, inl_pct, inl_clamp_shift_pct, sat_margin_min_v | 334, 821, 327 (414 at ff, 3.0 V, 85 C) |
| frame | whole column with the sequencer in d_cosim, one cold frame | gain, x_above_vdda_v, aout_above_vdda_v, aout_rest_margin_v, vcn_kick_mv, vcn_kick_az_mv, vbn_kick_mv, col_rest_v | 126, 141, 133 |
| wake | release after 10 ms and 1 s of power-down, cold start | settle_ns, settle_1s_ns, startup_ns | 130, 259, 137 (160 at ss, 3.0 V, 85 C) |
| offset | one dark row read as in operation on a pixel copy without draws, the other 128 columns in four merged groups | cds_offset_mv, swing_dark_a_mv, vbn_mv | 28, 67, 31 a sample |
| pixel_fpn | two drawn pixels on one column line with the sink and the clamp, read dark through level shifters | fpn_gate_mv, dark_a_mv, dark_b_mv, gain_sf | 9, 10, 9 a sample |
| dark_hold | an unselected pixel's fd over 10 us in the dark after its reset opens | fd_fall_mv, junction_fa, fd_cap_ff, junction_fall_mv | -, -, 1 |
| overexpose | an overexposed read, then an injection read, against the same after a dark and a full-swing read; the brightest pixel; the drawn sink's edge | col_lowest_v, x_above_vdda_v, overexposed_ratio, next_read_diff_mv, bright_col_lowest_v, bright_ratio, clamp_margin_v | 130, 247, 133 (133 at ss, 3.0 V, 85 C) |
| inject | two pixel and two injection reads | gain_match_pct | 72, 223, 74 |
| power | one read, then power-down | active_uw, rest_uw, pd_na, pd_column_na | 10, -, 12 |
| pixelsweep | DC sweep of a pixel with the sink | slope_ratio | 1, 1, 1 |
| lvlshift | both shifter variants: flips, idle current, contention | pull_ratio, flip delays | 6 at ss, 3.6 V |
| powerup | whole column, vdda ramped in 1 us and 1 ms without vddl, logic inputs and tester pin at 0 V | bad_states, idle_na, rst_n_min_v | 13, 29, 11 |
| sequence | sequencer through kit buffers and level shifters | bad_values, edge gaps | 27, 33, 30 |
| testmode | whole column in test mode against a tester whose source settles with 10 us, in seven parts | max_dev_mv, source_error_mv | 134 to 150 a part, at tt |
| model (command) | block runs (pixel sweep, pixel reads on the core, noise, capacitances) beside the nine-level chain run, fit | max_err_mv, gain, a2, a3, flicker_uv, vn_sfg_uv | 227, -, - |
| frames (command) | six frames under the sequencer from a logic reset, one clock and 10 ms apart, beside the fit of the model bench | max_err_mv, max_err_10ms_mv, first_err_mv | 437 (three runs at once), -, - |
| logic (command) | sequencer testbench and reset test in Icarus | failures | 4 |
| flow (command) | stock OpenROAD flow of the sequencer core and timing at both corners | violations, setup_slack_ns, hold_slack_ns | 139 |

Each drawn cell has its own configuration with one bench on that block alone,
and `make datasheet` runs one more bench on the schematics.

| Bench | Configuration | What it runs | Figures |
|---|---|---|---|
| pixel_gain | signoff/pixel3t.toml | the extracted pixel on the drawn sink, fed from the bench bias source, AC at 10 kHz | gain, col_v, sink_ua |
| injrow_gain | signoff/injrow.toml | the extracted injection row, tp through the closed gate to col, on the drawn sink | gain, col_v, sink_ua |
| csink_out | signoff/csink.toml | the extracted sink's current at col = 1.0 V and 2.0 V | change_pct, iout_ua |
| clamp_level | signoff/clamp.toml | the extracted clamp alone carrying an 8 uA sink, against its replica's nr | col_minus_nr_mv, col_v, nr_v, rcl_v |
| core_gain | signoff/core.toml | the extracted core alone, col to aout in the amplify state | gain |
| power_branches | scripts/branches.toml | one read as the power bench takes it, each branch's current at its device on vss (schematics) | sink_ua, bias_chain_ua, clamp_ua, stage_ua, vref_ua, cascode_bias_ua |

The wake bench steps the power-down hold at 1 us (100 us for the 1 s hold)
with a breakpoint at the release. Every configuration sets gmin to 1e-15 S,
so that a junction sees only its real leakage. The offset bench sets
trtol = 1 with a 10 ns step (failure note "Offset samples that moved with the
time step").

## 7 Model and test mode

The Python model (model/column.py) gives the CDS output as
G (dV + a2 dV² + a3 dV³) + V_os + n, one quantity a function: gain and gain
error, nonlinearity, offset, the sampled kT/C of Cs and Cr, the SF gate's
thermal and 1/f noise through the chain's band and the CDS difference, and the
photodiode's reset noise, which the read-noise row leaves out. The model bench
(model/bench.py) fits every parameter to block runs at the corner that signoff
gives: the pixel sweep for the follower's shape, five reads of one pixel on a
column line with the sink, the clamp and the extracted core for the core's
gain, curvature and offset (against the gate swing mapped through the sweep),
the MIM capacitors of the extracted core, and the noise bench's spectrum at the
SF gate, resampled at 20 points a decade. It then compares the model with the
nine reads of the transfer bench through the whole column, which it was not
fitted to. The chain run leaves out the transfer bench's clamp-off reads. The
frames bench (model/frames.py) makes the same fit and compares the model with
the pixel reads of six frames under the sequencer (bench/frames.sp): a dark
frame after the logic reset, then five frames whose swing steps from the dark
level to 0.8 V, each started one clock after done of the frame before, and in
a second run 10 ms after it. The core reads of the fit start, as every pixel
read of a frame does, with Cs and Cr precharged to the auto-zero level of aout
(failure note "Model off the frames by the level that Cs and Cr start from").
The table gives the figures at tt from the CI run of section 1.

| Figure | Value |
|---|---|
| Largest model error against the chain (mV) | 0.24 |
| Largest model error against the frames, one clock and 10 ms apart (mV) | 0.32, 0.28 |
| Model error in the first frame after the logic reset (mV) | 0.26 |
| G, a2, a3 | 1.6484, 0.0238 /V, -0.0189 /V² |
| Offset at zero swing (mV) | 0.55 |
| Read noise: thermal, 1/f, kT/C, total (uV) | 79.7, 53.0, 55.1, 110.4 |
| Read noise of the noise bench for the same column (uV) | 114.7 |
| Photodiode reset noise, 14.7 fF at fd (uV) | 532 |

The model draws the test-mode records that the transistors cannot run in CI:
eight levels of 1000 reads, seeded, with the tester's 10 us source and the
sequencer's wait. model/reduce.py is the product code that reduces a record.
The reduction of the model's own record at tt (`make testmode`) gives a gain
of 1.6619 and a read noise of 112.2 uV, within 1.6 % of the model's 110.4 uV,
and tests/test_model.py holds the two within 10 %. model/params_tt.json is a
copy of the parameters that the model bench fitted at tt at commit cfd22fd,
for the tests and `make testmode` (`make model-params` makes it).

## 8 Known limits

- The wake after 10 ms of power-down takes 729 to 805 ns at the CI corners,
  over the 500 ns stretch row, and 1084 ns at ss, 3.0 V, 85 C, over its own
  1000 ns row (signoff/pending). The first power-up takes 9.7 to 9.8 us
  against the 10 us row. The cause is the wiring of the drawn sink's fast and
  pd lines, shown by a run without their capacitance (266 ns), and four
  layout changes did not mend it (failure note "Wake delayed by the drawn
  sink's switched lines").
- The wake figures hold for a power-down of at most 1 s. After 1 s the wake
  misses 1000 ns at ss and 85 C, at both supply limits: 1206 ns at 3.6 V
  (signoff sim of the wake bench at that crossing, commit 6fd6e54) and
  2142 ns at 3.0 V (the wake bench's 1 s case in the CI run of section 1). At
  ff_hot a power-down of 3 s or 10 s leaves vbn drooped 0.95 V, at its floor,
  and the wake takes 1050 ns, against 942 ns after 1 s (the wake bench with
  its 1 s hold made 3 s and 10 s, signoff sim at commit 6fd6e54).
- vcn moves 54.8 mV at ff_hot in the 10 ns after a select opens, when az
  closes with it and every aout steps back to its auto-zero level, against
  the 30 mV budget, and up to 31.2 mV (ss_cold) as a select closes
  (rows vcn_kick_az and vcn_kick, signoff/pending). The first comes after
  both samples and settles 1.4 us before the next read. Three holds on vcn
  met the budget and each broke a wake row (failure note "vcn kicked as aout
  returns to auto-zero").
- vbn moves 1.90 mV at ss_cold as a select closes (row vbn_kick,
  signoff/pending). A run with the clamp detector's tail as an ideal source
  gave 0.52 mV, so the kick enters through that device's gate.
- clamp_margin is 0.054 V against 0.05 V at ss, 3.0 V, 85 C.
- In an overexposed read x rises 0.346 V above vdda at ff_hot, against the
  0.4 V of row overexposed_x, because Cr starts every pixel read at the
  auto-zero level of aout and the amplifier slews it down. Single runs of the
  overexposure bench at ff, 3.0 V, 85 C and ff, 3.6 V, -20 C gave 0.179 and
  0.250 V (signoff sim at commit cfd22fd).
- The power table of the datasheet comes from the schematics, because the
  branches are read at named devices. The schematic total is 144.8 uW,
  against 146.4 uW extracted.
- az_hv_n and azl cross the held sample lines with 0.1 to 0.4 fF, so the held
  samples move by about 1 mV when az rises as the select opens, inside the
  hold window. The shift is the same in every read.
- The testmode bench runs at tt only, in seven parts, and testmode_line is
  1.67 mV against 2 mV. The transfer and inject benches hold linearity and
  injection gain at every corner.
- With a pixel held at its photodiode's forward limit the SF gate stands up
  to about 4.2 V below its drain at 3.6 V in the cold, which has not been
  checked against the kit's limits.
- `make crossings` was not run again after the sink and the clamp were
  drawn, so the table of corner crossings is the run at commit beca2e7.
  A run of it with the drawn sink and clamp was stopped after about
  20 minutes with 2 of its 19 points done, because at that pace it would
  have taken over three hours on 8 cores; its figures are not used.
- The offset bench stands for the other 128 columns with four merged groups
  of 32 columns. A device's draw scales with its area, so the shared lines
  take the spread of 128 columns, but the groups' dynamics are those of four
  equal column lines.
- The datasheet's plots and the dark-read spread were not made again for
  this release.
- In a second clean-clone run of `.ci/run` (commit 9e03479, the same code as
  f43f057 with new documents) the planted fault vref_cascode_to_rail was not
  caught, because KLayout failed to load the kit's PCell library while the
  faults' builds ran at once and still exited 0 (failure note "Planted fault
  missed when the kit's PCells failed to load"). The layout scripts now run
  through scripts/klayout_run.sh, which fails on such an error after one
  more run, and the CI run of section 1 caught all four faults with it.

## 9 Open items

signoff/pending, which CI prints, holds the wake at ss, 3.0 V, 85 C and the
three select-kick rows (vcn_kick_az, vcn_kick and vbn_kick), each with its
best figure, its recorded attempts and its cause; they are the column's only
open items. Every other row of the specification and of the project is met.
Design failures met so far and their fixes are in doc/notes/, and the review
findings with the runs that cover them are in the design review (Design
review of the column readout, sections 1 to 7).
