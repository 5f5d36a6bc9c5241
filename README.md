# Ambient column readout

The ambient column readout is one column of a 3.3 V global-reset image sensor
on IHP SG13G2, built from sg13_hv MOS devices, cap_cmim capacitors and rppd
resistors. A three-transistor pixel drives the column line through an NMOS
source follower (SF). A capacitive-feedback amplifier of gain 2 with auto-zero
amplifies the column step, and a two-capacitor sample-and-hold keeps the signal
and reset levels for correlated double sampling (CDS). A cascoded NMOS sink
biases the column, a test-injection row lets a production tester drive an SF
gate through a transmission gate, and a 1.2 V sequencer drives every switch
through level shifters. The column powers down between frames. The core
(amplifier, sampler and level shifters) is drawn, and every bench simulates it
from its extracted netlist.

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

@@RESULTS@@

## 2 Use

The tests, as CI runs them (the measurement and rule-script tests, the layout
and its rule figures, then both sign-off configurations):

```
make test
```

The whole column at typical, running one frame under the sequencer:

```
make frame
```

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/gds/core.gds (layout/core.py in KLayout) |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core |
| `make plot` | writes doc/core_layout.png |
| `make crossings` | runs the short benches at every crossing and writes doc/corners.rst (about 25 min on 8 cores) |
| `make mismatch` | 10 fixed-seed mismatch samples of the transfer bench at tt |

The project needs these tools on the path: `signoff` (the sign-off command,
which judges every row), ngspice 45 with XSPICE d_cosim, Icarus Verilog,
KLayout, GNU make and Python 3 with pytest and the klayout module. The PDK is
taken from `$PDK_ROOT` (ihp-sg13g2). `.ci/run` installs make and rsync from
Debian and pytest and klayout from PyPI.

## 3 Blocks and ports

Each block is one hand-written subcircuit in ip/. The listed leaf cells for
sign-off are pixel3t, injrow, csink and core. The table gives the ports as
built.

| Block | File | Ports |
|---|---|---|
| pixel3t | ip/pixel3t.sp | fd col sel rst_n vdda vss |
| injrow | ip/injrow.sp | tp col sel rst_n tg tg_n vdda vss |
| csink | ip/csink.sp | col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss |
| colamp | ip/colamp.sp | col aout afb x vbn vcn az_hv az_hv_n pd_hv pd_hv_n vdda vss |
| cds | ip/cds.sp | aout cds_s cds_r shs_hv shs_hv_n shr_hv shr_hv_n vdda vss |
| lvlshift, lvlshift_set | ip/lvlshift.sp | in out out_n vddl vdda vss |
| core | ip/core.sp | col vbn vcn aout afb x cds_s cds_r, hv outputs (sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n pd_hv pd_hv_n fast_hv fast_hv_n), logic inputs (pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg), vdda vddl vss |
| column | ip/column.sp | vdda vddl vss ibias tp fd pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg cds_s cds_r |

The amplifier output aout and the feedback side afb are separate pins of
colamp and core, joined in column.sp, so that the loop can be broken on the
core's pins. vcn is the cascode gate line that csink makes from the bias
current and pulls to vss in power-down. The sequencer is rtl/sequencer.sv.

The bias line vbn is held on 1 pF through power-down. A ready line in csink
keeps it apart from the reference until the reference mirror conducts again
after the release, and bias_fast then bypasses the filter for 700 ns. Every
level shifter comes up in its safe state when vdda rises without vddl (pd
asserted, every switch open), and draws no current in either state.

## 4 Amplifier sizing

The amplifier is sized by input-referred noise budgeting, following the
common-source expressions of the reference lecture (Noise Part 2, Example 3):

v²_in = 4kTγ/gm1 · (1 + gm4/gm1) + K_p/(C_ox (WL)_1 f) + (gm4/gm1)² · K_n/(C_ox (WL)_4 f)

M1 is a 256/0.5 um PMOS at 24 uA in weak inversion, and the load M4 is a
24/8 um NMOS at a gate overdrive near 0.43 V, so gm4/gm1 stays near 0.23.
v_ref (vdda - 0.6 V), the M1 drain level and the vcn offset are rppd drops,
which hold within 11 % over process and temperature. The noise bench prints
the figures below. gm and the device noise at x come from a schematic replica
of the amplifier at the core's bias (bench/replica.sp), because the extracted
core has no device names. β is taken on the extracted core.

@@SIZING@@

The read noise is dominated by the SF's own thermal and 1/f noise and by the
sampled kT/C of Cs and Cr.

## 5 Layout

The core (colamp, cds and the ten level shifters) is drawn by layout/core.py,
one klayout.db script that places the kit's PCells and draws every wire itself.
Cin (two units) and Cf (one unit) form one row of a 5 x 3 cap_cmim array in
common centroid (Cin Cf Cin) with a ring of dummies. Cs and Cr are each two
half units, cross-coupled in a 2 x 2 centroid inside a 4 x 4 array with a
dummy ring and a vss cross between the units. cds_s and cds_r run on either
side of a vss track and are shielded along their length, so the largest
coupling between the sampled lines is 0.24 fF. The level shifters stand in
one row of subcells.

![core layout](doc/core_layout.png)

The picture is drawn by layout/plot.py (`make plot`).
`signoff run signoff/core.toml` (kind analog) checks the kit's DRC, LVS and a
capacitance-only extraction, and holds one row on the core alone, its
closed-loop gain from col to aout in the amplify state. A planted layout fault
(a Cf plate joined to col) must fail LVS. The table gives the figures of that
run at the commit that added this table.

@@CORETABLE@@

The project's own measurement of two of the kit's rules on the same layout
(`make rules`, scripts/layout_rules.py) gives the least margins below. A rule
with no qualifying pair of shapes prints so, and has no figure.

| Rule | Least margin (um) |
|---|---|
| LU.b, N+ area outside a well to the nearest substrate tie (20 um) | 2.400 |
| M1.e, Metal1 beside a line wider than 0.3 um (0.22 um) | 0.070 |
| M1.f, Metal1 beside a line wider than 10 um (0.6 um) | no qualifying pair |
| Mn.e, Metal2 to Metal4 beside a line wider than 0.39 um (0.24 um) | no qualifying pair |
| Mn.e, Metal5 beside a line wider than 0.39 um (0.24 um) | 2.160 |
| Mn.f, Metal5 beside a line wider than 10 um (0.6 um) | 2.530 |
| TM2.bR, TopMetal2 beside a line wider than 5 um (5 um) | no qualifying pair |

## 6 Benches

Each bench is a plain ngspice deck in bench/, and each prints its figures as
`name = number`. The column under test with its bench sources and loads is
bench/dut.sp, the bench models (photodiode, tester pin, bias source, ADC load)
are in bench/models.sp, and the shared measurement functions in
bench/measure.sp. The CPU times below were measured with `signoff sim` at tt on
one thread, with the extracted core.

@@BENCHES@@

## 7 Open items

signoff/pending lists every figure not yet met and every part not yet built:
the Python model and its agreement row, the logic bench, the flow and slack of
the sequencer, the planted logic and model faults, the test mode and the
datasheet. Design failures met so far and their fixes are in doc/notes/, and
the review findings with the runs that cover them are in
doc/design_review.rst.
