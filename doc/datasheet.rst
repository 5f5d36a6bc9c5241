.. ==============================================================================
.. datasheet.rst  datasheet of the ambient column readout
.. ==============================================================================

Ambient column readout
======================

1 Description
-------------

The ambient column readout is one column of a 3.3 V global-reset image sensor
on IHP SG13G2. A three-transistor pixel drives the column line through an
NMOS source follower (SF). A capacitive-feedback amplifier of gain 2 with
auto-zero amplifies the column step, and a two-capacitor sample-and-hold keeps
the signal and reset levels for correlated double sampling (CDS). A cascoded
NMOS sink biases the column. A test-injection row lets a production tester
drive an SF gate in the dark, so that gain and read noise can be measured
without light. A 1.2 V sequencer on sg13g2_stdcell runs every phase through
level shifters, and the column powers down between frames.

Its headline figure is a read noise of 115 uV rms at the SF gate after
CDS at typical conditions, against a limit of 600 uV. The gain from the SF
gate to the CDS output is 1.661 and stays within 1.1 % of that
value over the CI corners. Active power is 146.4 uW at typical, and the
column draws 0.09 nA of its own in power-down at typical. The column offset,
the part of the dark level that a column's pixels share, is 0.693 mV sigma
at typical
against 1 mV, and the pixels' own spread is 0.538 mV sigma at the SF gate.
Between reads a clamp holds the column line at a rest level and the amplifier
stays in auto-zero, and the same clamp holds the column line of an
overexposed pixel.

Every analog device is an sg13_hv MOS transistor, a cap_cmim capacitor or an
rppd resistor of the kit. Every analog block is drawn (the core with the
amplifier, sampler and the ten level shifters, the pixel, the injection row,
the sink and the clamp), and every figure comes from their extracted
netlists.

The figures of this datasheet are from one run of ``.ci/run`` on a clean
clone at commit 411adfb, unless a figure names another run. The crossings
of process, supply and temperature were not run again after the sink and the
clamp were drawn. The table of corner crossings (Corner crossings,
section 1) gives the earlier run at commit beca2e7. The plots are drawn by
``make datasheet`` (scripts/datasheet_plots.py) from runs of the model, wake
and frame benches at tt at commit beca2e7, before the column rested on the
clamp between reads, and the layout plots by ``make plot``.

2 Block diagram
---------------

The signal path runs from the photodiode node fd through the pixel follower,
the column line and the amplifier to the two sampling capacitors.

::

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

The blocks are listed below with their function.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Function
   * - pixel3t
     - PMOS hard reset to vdda, NMOS SF (2/1.2 um) and a wide select device;
       row 0 is read, fifteen rows stand as loads in reset
   * - injrow
     - the pixel's three devices at the same sizes, with an hv transmission
       gate from the tester pin to the SF gate
   * - csink
     - 8 uA cascoded sink from a 1 uA bias current, with its bias line vbn
       held on 1 pF through power-down and a bypass for a fast wake
   * - clamp
     - holds col at a level below the lowest full-swing read from a replica
       pixel, a replica clamp and a detector, on whenever powered
   * - colamp
     - PMOS common-source stage at 14 uA with cascodes and a long-channel
       NMOS load,
       Cin = 2 pF and Cf = 1 pF in common centroid, auto-zero switch, and
       the Cf output plate held at v_ref during auto-zero
   * - cds
     - Cs and Cr of 1 pF each, cross-coupled in common centroid, with their
       transmission gates
   * - lvlshift
     - ten 1.2 V to vdda level shifters with no static current, which power
       up in their safe state without vddl
   * - sequencer
     - frame mode and the eight-level test mode, synthesisable
       SystemVerilog on sg13g2_stdcell

3 Pins
------

The column's pins are given in the first table and the sequencer's in the
second. The switch controls of the column are driven by the sequencer's
outputs of the same names through kit buffers.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - vdda
     - supply
     - 3.0 to 3.6 V column supply
   * - vddl
     - supply
     - 1.08 to 1.32 V logic supply of the level shifters
   * - vss
     - ground
     -
   * - ibias
     - input
     - 1 uA bias current from vdda, off while pd is asserted
   * - vbn, vcn
     - analog
     - sink bias and cascode lines, tied to vbn and vcn of every other
       column of the array (see Bias distribution below); not driven from
       outside
   * - fd
     - analog
     - photodiode node of row 0
   * - tp
     - analog
     - tester pin of the injection row, at vdda in the dark
   * - cds_s, cds_r
     - output
     - held signal and reset samples; the CDS output is V(cds_s) - V(cds_r),
       each loaded by 0.2 pF of ADC input
   * - pd, bias_fast, az, shs, shr, sel, rst, inj_sel, inj_rst, inj_tg
     - input
     - switch controls at vddl levels, active high

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Description
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low; the reset state is power-down with
       az and rst closed and every other switch open
   * - start
     - input
     - starts a frame (test low) or a test run (test high), synchronous to
       clk
   * - test
     - input
     - mode, sampled with start
   * - ready
     - input
     - tester ready, asynchronous, two-flop synchroniser
   * - inj_level[2:0]
     - output
     - level that the tester must set on tp in test mode
   * - strobe
     - output
     - high while the CDS output of a counted test read is held
   * - done
     - output
     - high from the end of a frame or test run until the next start

Bias distribution
~~~~~~~~~~~~~~~~~

The column expects its vbn and vcn pins joined to those of every other
column of the array, and its own 1 uA on ibias. Each column's bias chain
(input mirror, PMOS gain stage, reference diode, filter and hold) then drives
the shared lines in parallel with the others, so the array's reference
carries the column count times 10 uA, its refresh after power-down scales
with the column count, and every column keeps its own ready line. Only each
sink's own threshold differs from column to column. A column used alone, as
in the benches of one column, draws and wakes as one column of such an
array, so the wake and power figures are a column's share. Its dark level
also carries its own bias chain's spread, which only the array's shared lines
average, so the offset figures hold in the array alone. The offset bench with
the other columns left out gave 4.70 mV sigma at the CDS output at tt, 4.59
at ss_cold and 4.93 at ff_hot (30 fixed-seed samples at each corner, signoff
sim at commit 6fd6e54), against 0.693, 0.660 and 0.747 mV in the array. The
array edge needs nothing more, and the lines need no buffer, since they carry
no DC current beyond the gates and the hold capacitor of each column.

4 Operating conditions
----------------------

The column meets the characteristics of section 7 over the conditions below,
apart from the misses that section 7 marks and section 11 lists.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdda
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vddl
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock
     -
     - 10
     -
     - MHz
   * - ibias
     -
     - 1
     -
     - uA
   * - ADC load on cds_s and on cds_r
     -
     - 0.2
     -
     - pF
   * - Swing at the SF gate below its reset level
     - 0
     -
     - 0.8
     - V
   * - Power-down between frames, for the wake figures
     -
     -
     - 1
     - s

The supplies must come up in the order vddl, vdda, tester pin. If vdda rises
first, every level shifter still comes up in its safe state (section 8).

5 Read sequence
---------------

A frame starts with pd released and az and bias_fast asserted for the wake
(10 us after a logic reset, 1 us later), then the global reset release of
every row, 2 us of integration, one pixel read, one injection read, and pd
asserted again. A pixel row stays in reset from its read until the next
global reset release. The pixel has no transfer gate, so each read takes the
signal sample first and the reset sample second, both with the SF gate
driven. A sample is taken when its switch opens. The read timing is given
below, in microseconds from the start of the read (5 us a row).

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Time (us)
     - Pixel read
     - Injection read
   * - -1.8 to -1.3
     - shs and shr closed together, az high
     -
   * - -0.1
     -
     - inj_rst opens
   * - 0.0
     - sel rises, az already high
     - inj_sel and inj_tg rise, az already high
   * - 1.0
     - az falls, aout steps to v_ref
     - same
   * - 1.1 to 1.4
     - shs closed, signal sample at 1.4
     - same
   * - 1.5
     -
     - inj_tg opens
   * - 1.6
     - rst closes
     - inj_rst closes
   * - 2.2 to 3.4
     - shr closed, reset sample at 3.4
     - same
   * - 3.5
     - sel falls and az rises, CDS output held until 5.0
     - inj_sel falls and az rises

During the integration shs and shr close together while az holds aout at its
auto-zero level, so every pixel read starts with Cs and Cr at that level,
whatever the read or the power-down before left on them. Every pair of
dependent switch edges (shs and inj_tg, inj_tg and inj_rst, rst and shr, shr
and az) is at least one clock apart. Between reads the clamp holds
col at its rest level and the amplifier stays in auto-zero, so aout rests at
its auto-zero level. The reset sample window of 1.2 us lets Cr forget the
level of the previous read, and az rising one clock after it moves the held
samples by about 1 mV, the same in every read. The figure shows a pixel read of the
frame bench at tt, from the extracted core.

.. image:: read.png

6 Test mode
-----------

A test run starts like a frame, with start and test both high. After the wake
the sequencer steps the injection through eight levels. For level k it drives
inj_level = k and waits for the tester. It ignores ready for 4 clocks after
the level change, then waits until the synchronised ready is high. It then
runs N injection reads (N_READS, 1000 by default) back to back, each preceded
by one clock with inj_rst open, so the reads are 5.1 us apart. strobe is high
from 3.5 to 5.0 us of every counted read, while the CDS output is held. The
pixel rows stay in reset throughout. After the last read of level 7 the
sequencer asserts done and powers the column down.

The tester must meet the requirements below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Requirement
     - Value
   * - Level k at tp
     - vdda - 0.1 V x (k + 1), from 0.1 to 0.8 V below vdda
   * - ready low after a change of inj_level
     - within 200 ns (2 clocks)
   * - ready high
     - once tp is within the tester's settling band of its level
   * - CDS output capture
     - while strobe is high, one value a counted read

A record of a test run has one line a read, with the columns
``level,swing_v,read,cds_v`` after any lines of comment starting with ``#``.
``python3 -m model.reduce RECORD`` reduces it to the gain, as the
least-squares slope of the level means over the programmed swing, and to the
read noise at the SF gate. At each level a straight line over the read number
is removed, so that slow drift of the output does not count as noise, and the
read noise of the level is the sigma of the rest over the gain. It prints the
read noise of each level, their rms, and the worst level. A missing, empty or
unreadable record stops it with an error.

Reads that are not stationary within their level (a source still settling
after the level change, or disturbed later in the level) are found first and
left out of the level's mean and sigma. Each read's residual from the level's
line is scaled by a robust sigma s, which is 1.4826 times the median absolute
deviation of the differences of successive reads, divided by √2. The rule is
given in the table below, and the line and s are fitted again without the
reads found until the set no longer changes.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Reads found
   * - Lone read
     - \|r\| above 6 s
   * - Run
     - 3 or more successive reads above 3 s on the same side, widened over
       the reads beside it that lie above 1 s on that side
   * - Level refused
     - more than 10 % of its reads found, or fewer than 2 left

Every read left out is named on the standard error by level and read number,
and a refused level stops the reduction with an error. For stationary
Gaussian noise the rule finds a read about once in 5 x 10^8. Random telegraph
noise above 3 s is found as well. The model's record at tt without the wait
(``--no-wait``, 1000 reads a level, seed 1) loses the first 12 to 16 reads of
each level and reduces to 110.9 uV (parameters of model/params_tt.json,
fitted at commit 289e8fb). The same record read as a whole gave 3245 uV with
the parameters fitted at commit beca2e7.

A level can also hold a step of its mean, as a range change of the tester
gives. Each level is then modelled as a line over the read number plus an
offset that starts at each step. The score of a step before read k is the
least-squares size of a unit step added there over its standard error, and
the best place of a level of n reads is taken as a step where that score
exceeds c, with n erfc(c/√2) = 10^-8 (c is 6.81 at 1000 reads and 6.91 at
2000). A step lies at least 20 reads from another step and from either end of
its level, and only where fewer than 3 of the 40 reads on either side are left
out. Steps are searched first over all reads with s, the reads that are not
stationary are then found with the steps in the model, and a step with reads
left out beside it, or whose score falls to c or below, is dropped before a
second search among the kept reads. A settling source therefore ends as reads
left out, and a step is never left out as a run of reads. A level with a step
is split and not refused, because a range change moves the tester's offset
and not the noise of the reads. Its mean stays the mean of all kept reads,
each step is named on the standard error by level, first read after it and
size at the CDS output, and a level with more than two steps stops the
reduction with an error. For stationary Gaussian noise a false step comes in
at most one level in 10^8 (10^5 stationary levels of 1000 reads and 2 x 10^4
of 2000 reads gave none), and a step too small to be found widens its level's
sigma by less than c²/(2n), 2.3 % at 1000 reads. In tests/test_reduce.py, a
1 mV step half-way through a level of 2000 reads with 150 uV of read noise
comes back within 1 % of the true read noise, where the reduction without the
step rule read that level 43 % high.

A tester source that settles with a 10 us time constant is still 83 mV off a
0.1 V level step at the first signal sample if the sequencer does not wait
(the model's schedule). The whole-column
test-mode bench (bench/testmode.sp, at tt, extracted core) runs the sequencer
in d_cosim against such a tester, which answers ready once its source is within
0.5 mV. The bench runs in seven parts, part p reading levels 0, 7, p - 1
and p. In the CI run no level lies more than 1.675 mV from the line through
the end levels (row testmode_line, at most 2 mV), and the tester's source is
at most 0.421 mV from its level at each first signal sample (row
testmode_wait, at most 1 mV). The table gives the CDS output at each level,
one read a level, from the eight-level run of the CI run at commit 150b998,
before the bench was split into parts and before the column rested on the
clamp. The line over its eight levels has a slope of 1.6591, and no level
lies more than 0.685 mV from it. With a patched copy of
the sequencer whose wait ignores ready, run once at tt outside CI, the
source is up to 187 mV
off, the slope falls to 1.264 and a level lies 88.8 mV from the line.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Level
     - Set swing (mV)
     - CDS output (mV)
     - From level change to signal sample (us)
   * - 0
     - 100
     - 167.06
     - 2.0
   * - 1
     - 200
     - 331.81
     - 54.7
   * - 2
     - 300
     - 497.72
     - 54.8
   * - 3
     - 400
     - 663.86
     - 54.8
   * - 4
     - 500
     - 830.13
     - 54.8
   * - 5
     - 600
     - 996.27
     - 54.8
   * - 6
     - 700
     - 1162.09
     - 54.8
   * - 7
     - 800
     - 1327.50
     - 54.8

Level 0 is set before the test starts, so its first read waits only the
guard.

The model's own record at tt (``make testmode``: eight levels, 1000 reads
each, seed 1, with the parameters fitted at commit cfd22fd) reduces to a gain
of 1.6619 and a read noise of 112.2 uV, against the model's read noise of
110.4 uV. The worst level reads 115.4 uV.

7 Electrical characteristics
----------------------------

The table gives every row of the specification with its figure at typical
(tt, 3.3 V, 27 C) and the lowest and highest figures over the three CI corners
and the points of the own rows that run at a crossing. The CI corners are
tt, ss_cold (ss, 3.0 V, -20 C, passives at wcs) and ff_hot (ff, 3.6 V, 85 C,
passives at bcs). The crossings are ss, ff, sf and fs at both supply limits
and both temperature limits, and tt with the passives at bcs and at wcs. A
crossing is named by process, supply and temperature (ss_3v0_p85 is
ss, 3.0 V, 85 C).

Unless marked, a figure comes from transistors with every block extracted
from its layout. The figures are from ``.ci/run`` on a clean clone at commit
411adfb. Figures marked model come from the model bench of the same CI
run.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 34

   * - Characteristic
     - Min
     - Typ
     - Max
     - Limit
     - Where min and max lie, notes
   * - Read noise at the SF gate after CDS, photodiode reset excluded (uV rms)
     - 100.9
     - 114.7
     - 129.7
     - 600
     - ss_cold, ff_hot. Estimate from .noise with the CDS transfer applied,
       plus the sampled kT/C of Cs and Cr. Stretch limit 400, own row 150.
   * - Gain, SF gate to CDS output (V/V)
     - 1.6433
     - 1.6614
     - 1.6768
     - within 3 % of typical
     - ss_cold, ff_hot. Slope over nine reads.
   * - INL over the 0.8 V swing (% of full scale)
     - 0.039
     - 0.067
     - 0.075
     - 1
     - ff_hot, ss_cold.
   * - Wake, pd release to aout within 1.2 mV, after 10 ms of power-down (ns)
     - 727
     - 729
     - 805
     - 1000
     - ss_cold, ff_hot. Stretch limit 500, missed. 1084 ns at ss, 3.0 V,
       85 C against its own 1000 ns row, open (section 11).
   * - First power-up, bias nets from 0 V, to aout within 1.2 mV (ns)
     - 9705
     - 9729
     - 9824
     - 10000
     - ss_cold, ff_hot.
   * - Column offset sigma at the CDS output, read row without draws, no trim
       (mV)
     - 0.660
     - 0.693
     - 0.747
     - 1
     - ss_cold, ff_hot. 30 fixed-seed samples at each CI corner. See Offset
       and dark level below.
   * - Gain through injection against pixel-path gain (%)
     - 0.0028
     - 0.0041
     - 0.0067
     - 1
     - ss_cold, ff_hot.
   * - Active power from vdda, bias included (uW)
     -
     - 146.4
     -
     - 200 at typical
     - The limit holds at typical only. Own row 160 at typical.
   * - Power-down current from vdda at ff, 3.6 V, 85 C (nA)
     -
     -
     - 32.7
     - 100
     -
   * - Phase margin, amplify phase, shs closed (deg)
     - 117.1
     - 121.0
     - 121.0
     - 60
     - ss_cold, tt. Lower with both sample switches open (Loop stability
       below).
   * - Phase margin, auto-zero phase, shs closed (deg)
     - 100.0
     - 105.0
     - 105.2
     - 45
     - ss_cold, ff_hot. Lower with shs open, as the read sequence runs
       auto-zero (Loop stability below).
   * - Frame gain, whole column under the sequencer (V/V)
     - 1.621
     - 1.638
     - 1.652
     - 1.3 to 2.1 (1.4 to 2.0 at typical)
     - ss_cold, ff_hot. frame bench at the CI corners
   * - Model against transistors, CDS output across the swing (mV)
     -
     - 0.24
     -
     - 2 at typical
     - model, compared with the nine-level chain run; section 9
   * - Model against the pixel reads of frames under the sequencer, each
       one clock after the last (mV)
     -
     - 0.32
     -
     - 2 at typical
     - model, six frames from a logic reset; section 9
   * - The same with frames 10 ms apart (mV)
     -
     - 0.28
     -
     - 2 at typical
     - model, six frames from a logic reset; section 9
   * - Sequencer testbench and reset test (failures)
     -
     - 0
     -
     - 0
     - Icarus, 17 runs and 8 resets
   * - Routing and DRC violations of the placed and routed sequencer
     -
     - 0
     -
     - 0
     - stock OpenROAD flow
   * - Worst setup slack, slow and fast corners, 5 % derate (ns)
     -
     - 4.714
     -
     - 0
     - set by the 5 ns limit on ready into its synchroniser
   * - Worst hold slack, slow and fast corners, 5 % derate (ns)
     -
     - 0.135
     -
     - 0
     -

Loop stability
~~~~~~~~~~~~~~

The loop bench breaks the amplifier loop between aout and afb with a Tian
probe, with row 0 selected at mid-swing and shs closed, so Cs loads aout in
both phases. The read sequence runs auto-zero with shs open, and between the
signal and the reset sample both sample switches are open. aout then carries
less load and the loop's unity-gain frequency rises, so the margin is lower.
In the auto-zero phase at tt it rises from 29.8 MHz (CI run) to 52.6 MHz.
The table gives the loop bench with shs held open at the CI corners (signoff
sim at commit 6fd6e54), against the limits of 45 deg in auto-zero and 60 deg
in amplify.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Phase margin with shs open (deg)
     - tt
     - ss_cold
     - ff_hot
   * - Auto-zero phase, row selected, as in a read
     - 77.3
     - 75.6
     - 79.7
   * - Auto-zero phase, row deselected, as between reads
     - 91.1
     - 89.8
     - 93.1
   * - Amplify phase, shs and shr open, as between the samples
     - 77.9
     - 76.6
     - 79.1

Power
~~~~~

Active power at typical is 146.4 uW from vdda over a read, bias included,
under the project's own row of 160 uW, which leaves the column ADC of the
next stage its share under the specification's 200 uW. The amplifier stage
runs at 14 uA, the v_ref string at 3 uA and the PMOS cascode bias at 2 uA,
and the bias reference keeps its x10 gain for the wake. The table gives the
current of each branch over one read at tt, read at the branch's device on
vss in a run of the schematics (``signoff sim scripts/branches.toml
power_branches --corner tt --schematic`` at commit cfd22fd), because the
extracted cells keep no device names. The schematics draw 144.8 uW in all,
1.6 uW under the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Branch
     - Current (uA)
     - Power (uW)
   * - Column sink
     - 8.32
     - 27.5
   * - Bias chain of the sink (the 1 uA input, its copy and the x10 mirror
       into the reference diode)
     - 12.57
     - 41.5
   * - Clamp (replica pixel, replica clamp, detector tail)
     - 3.12
     - 10.3
   * - Amplifier stage
     - 14.57
     - 48.1
   * - v_ref string
     - 3.12
     - 10.3
   * - PMOS cascode bias
     - 2.08
     - 6.9
   * - Rest, charge moved on the sample capacitors and the wiring
     - 0.07
     - 0.2
   * - Total
     - 43.86
     - 144.8

Offset and dark level
~~~~~~~~~~~~~~~~~~~~~

The column offset of the specification is the part of the dark level that
every pixel of a column shares, and its spread from column to column with no
trim. The offset bench reads a dark row as the sequencer runs it: the row is
reset to vdda at a global reset release, integrates 2 us, and is read with
its reset open at the signal sample. The read row is a copy of the drawn
pixel whose devices take no mismatch draw, so the figure is the spread of the
read over the draws of the sink, clamp, core, injection row, the fifteen
drawn load rows and the rest of the array. A second row without draws reads
the same column, and 10 samples at tt gave 0.521 mV for one read and
0.509 mV for the mean of two, so one read gives the figure. The other 128
columns of the array stand in four merged groups of 32 on the shared vbn and
vcn lines, each with its own sink, clamp, amplifier devices on vbn and vcn,
read rows on their own drivers, and its columns' line and Cin. The pixels'
own spread is the pixel fixed-pattern noise, from a bench of two drawn pixels
with their sink and clamp on one column line, whose difference over √2
removes the column's share. The table gives the figures of the CI run at
each corner over 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Column offset, sigma at the CDS output, read row without draws
       (mV); limit 1
     - 0.693
     - 0.660
     - 0.747
   * - Dark level at the CDS output, mean (mV)
     - 175.0
     - 152.3
     - 207.8
   * - Pixel fixed-pattern noise at the SF gate, sigma (mV); limit 1
     - 0.538
     - 0.506
     - 0.594
   * - The same at the CDS output, times the gain of the transfer bench (mV)
     - 0.89
     - 0.83
     - 1.00
   * - Dark swing at the SF gate, mean (mV)
     - 105.6
     - 92.7
     - 124.3
   * - Swing left for light at the SF gate, 0.8 V less the dark swing (mV)
     - 694
     - 707
     - 676
   * - vbn sigma over the samples (mV)
     - 0.96
     - 0.93
     - 1.01

A user who reads a dark image of two rows sees the column's offset and half
the pixels' own spread together. The mean of two dark rows whose pixels keep
their draws gave 0.790 mV sigma at the CDS output at tt (30 fixed-seed
samples of bench/darkread.sp, ``make mismatch``, at commit d0e2426 with the
amplifier at 24 uA and the sink and clamp as schematics; not run again).

The dark swing is the drop of fd from vdda between the reset release and the
signal sample: the reset device's charge at its opening and the follower's
channel charge drawn at select. In the dark an unselected pixel's fd falls by
2.62 mV over 10 us at ff_hot, of which 1.08 mV is the photodiode's
own junction current (1523 fA into 14.1 fF) and the rest the reset
device returning fd, lifted 7.5 mV above vdda by the release, to vdda
(row dark_hold, at most 4 mV).

An earlier version of this bench read row b 19.4 mV under row a at the SF
gate. Runs that changed one thing at a time showed two causes. A read of row
a with its reset held, before the release, left row a's SF source 0.19 V
lower than row b's when the reset opened, and the source couples into fd, so
row a started 14.7 mV higher. The simulator's default junction conductance of
1e-12 S across the photodiode drew 13.2 pA, which took 4.9 mV more from row b
over the 5.1 us between the reads. The read order and the rows' drivers gave
no more than 0.4 mV. With the held read gone, gmin at 1e-15, a plain
capacitor for the photodiode and identical drivers, the two rows agree within
0.013 mV.

Overexposed pixel
~~~~~~~~~~~~~~~~~

The clamp holds col at a level taken from a replica pixel on a replica sink
whenever the column is powered, so col rests there between reads. A replica
clamp at the clamp's current density and a detector pair turn the clamp off
by a further 0.13 V once col stands above its level, so that the clamp draws
no current at any full-swing level, also at 85 C. The overexposure bench
reads a pixel whose fd starts at 0.2 V and is discharged by 1 nA, then an
injection read, and compares that read with the same read after a dark read
and after a full-swing read. It also reads the brightest pixel, discharged
at 10 nA from 0 V until its photodiode is held at its forward limit. The
table gives the CI run's figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Clamp level, col at the signal sample of the overexposed read (V)
     - 1.000
     - 0.692
     - 1.350
   * - Lowest col in the overexposed read (V); at least 0
     - 0.988
     - 0.676
     - 1.340
   * - x above vdda in that read (V); at most 0.4
     - 0.168
     - 0.000
     - 0.346
   * - Overexposed CDS output over the full-swing output; at least 1
     - 1.438
     - 1.458
     - 1.367
   * - Next read after the overexposed read against after a dark read
       (mV); at most 0.2
     - 0.069
     - 0.094
     - 0.069
   * - Brightest pixel: fd at the signal sample (V), and past the 0.8 V
       swing (V)
     - -0.450, 2.95
     - -0.571, 2.77
     - -0.294, 3.09
   * - Brightest pixel: lowest col (V); at least 0
     - 0.988
     - 0.676
     - 1.340
   * - Brightest pixel: CDS output over the full-swing output; at least 1
     - 1.438
     - 1.458
     - 1.367
   * - INL with the clamp against without (% of full scale); at most 0.01
     - 0.0012
     - 0.0067
     - 0.0004

At ss, 3.0 V, 85 C the clamp level stands 0.054 V above the col level
where the drawn sink leaves saturation (row clamp_margin, at least 50 mV)
and the next read after an overexposed one differs by 0.096 mV from the same
after a dark read (row overexposed_memory_hot). At ff, 3.0 V, 85 C the clamp
moves INL by 0.0054 % of full scale (row clamp_inl_hot). x rises above vdda
in an overexposed read because Cr starts every pixel read at the auto-zero
level of aout, and the amplifier slews it down when the reset sample
follows the full step of col. The sink's edge is
the higher of the col level where a copy of the drawn sink loses 1 % of its
current and the level below which its cascode's source follows col by more
than 4 %. For the clamp-off reads a bench switch pulls the clamp's gate line
to vss. The reset sample's
window of 1.2 us lets Cr forget the previous read, which the 0.4 us window
of the earlier sequencer did not at 85 C.

The brightest case forward-biases the photodiode. The kit's n-well diode
stops ngspice there, because its sidewall charge steps under forward bias,
so the overexposure bench uses the same diode rebuilt from the kit's model
cards with each sidewall in its own element (failure note "Transient stopped
where the photodiode forward-biases"). With fd forward-biased the SF's gate
stands up to about 4.2 V below its drain at 3.6 V in the cold, and that
stress has not been checked against the kit's limits.

The photodiode's reset noise is not part of the read-noise row. It is frozen
once at the global reset release and lands in the signal sample of the pixel
path only. The model gives it as the kT/C of the 14.7 fF at fd, 532 uV rms at
tt. The injection path drives both samples and does not see it, and its read
noise is 117.8 uV at tt (noise bench, vn_inj_uv).

The project holds further rows of its own, from the design review. Their
figures over the CI corners are in the table below. Rows
that run at a crossing of their own (wake at ss, 3.0 V, 85 C, the saturation
margin and the clamp's INL at ff, 3.0 V, 85 C, the memory and the clamp
margin at ss, 3.0 V, 85 C) are included in the minimum and maximum.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 34

   * - Characteristic
     - Min
     - Typ
     - Max
     - Limit
     - Where min and max lie, notes
   * - Select in triode (col slope at the reset level over that at the lowest
       signal)
     - 0.990
     - 0.992
     - 0.995
     - at least 0.9
     - ff_hot, ss_cold.
   * - Wake after 1 s of power-down (ns)
     - 728
     - 729
     - 942
     - at most 1000
     - ss_cold, ff_hot. Misses 1000 ns at ss and 85 C, at both supply
       limits (section 11).
   * - Wake at ss, 3.0 V, 85 C (ns)
     -
     -
     - 1084
     - at most 1000
     - open, signoff/pending
   * - Least saturation margin of M1 to M4 over the swing (V)
     - 0.133
     - 0.162
     - 0.183
     - at least 0.1
     - ff, 3.0 V, 85 C, ss_cold.
   * - x above vdda over a frame (V)
     - 0.000
     - 0.003
     - 0.005
     - at most 0.4
     - ss_cold, ff_hot.
   * - aout above vdda over a frame (V)
     - 0.000
     - 0.003
     - 0.005
     - at most 0.1
     - ss_cold, ff_hot.
   * - aout's distance from either rail between reads (V)
     - 0.436
     - 0.576
     - 0.694
     - at least 0.3
     - ff_hot, ss_cold.
   * - vcn excursion after a select closes (mV)
     - 10.5
     - 19.6
     - 31.2
     - at most 30
     - ff_hot, ss_cold. open, signoff/pending
   * - vcn excursion after a select opens and az closes (mV)
     - 39.1
     - 39.6
     - 54.8
     - at most 30
     - ss_cold, ff_hot. open, signoff/pending
   * - vbn excursion after a select edge (mV)
     - 0.52
     - 0.52
     - 1.90
     - at most 1
     - tt, ss_cold. open, signoff/pending
   * - shs opening to inj_tg opening at the hv outputs (ns)
     - 99.94
     - 99.94
     - 100.10
     - at least 99
     - tt, ff_hot.
   * - Level shifter pull-down over latch current, 3.6 V
     -
     -
     -
     - at least 2
     -
   * - Lowest col in an overexposed read (V)
     - 0.676
     - 0.988
     - 1.340
     - at least 0
     - ss_cold, ff_hot.
   * - x above vdda in an overexposed read (V)
     - 0.000
     - 0.168
     - 0.346
     - at most 0.4
     - ss_cold, ff_hot.
   * - Overexposed CDS output over the full-swing output
     - 1.367
     - 1.438
     - 1.458
     - at least 1
     - ff_hot, ss_cold.
   * - Next read after an overexposed read against after a dark read (mV)
     - 0.069
     - 0.069
     - 0.096
     - at most 0.2
     - tt and ff_hot, ss, 3.0 V, 85 C.
   * - Lowest col in a read of the brightest pixel (V)
     - 0.676
     - 0.988
     - 1.340
     - at least 0
     - ss_cold, ff_hot.
   * - Brightest pixel's CDS output over the full-swing output
     - 1.367
     - 1.438
     - 1.458
     - at least 1
     - ff_hot, ss_cold.
   * - Clamp level over the sink edge (V)
     - 0.054
     -
     -
     - at least 0.05
     - ss, 3.0 V, 85 C.
   * - INL shift by the clamp (% of full scale)
     - 0.0004
     - 0.0012
     - 0.0067
     - at most 0.01
     - ff_hot, ss_cold.
   * - Pixel fixed-pattern noise at the SF gate, 30 samples a corner (mV)
     - 0.506
     - 0.538
     - 0.594
     - at most 1
     - ss_cold, ff_hot.
   * - Fall of an unselected pixel's fd in the dark over 10 us, ff_hot (mV)
     -
     -
     -
     - at most 4
     -
   * - 1/f noise at the SF gate after CDS, model (uV rms)
     -
     - 53.0
     -
     - at most 100
     - model, tt
   * - Test mode, CDS outputs off the line through the end levels, worst of
       seven parts (mV)
     - 0.976
     -
     - 1.675
     - at most 2
     - tt part=7, tt part=1. tt
   * - Test mode, tester source off its level at each counted signal sample
       (mV)
     - 0.421
     -
     - 0.421
     - at most 1
     - tt part=5, tt part=2. tt

8 Power-down and power-up
-------------------------

While pd is asserted every branch of the column is cut, every switch gate sits
at a rail, no level shifter is in contention, and the bias current is
switched off at its source. The bias line vbn keeps its level on 1 pF, apart
from the reference diode, and droops by 0.12 mV over 10 ms at tt and by
12.0 mV over 1 s. The clamp's gate is held at vss and its replica is
opened, so the clamp draws nothing either.

At the release the reference mirror conducts again before a ready line joins
the held vbn to it, and bias_fast bypasses the bias filter for 700 ns. The
amplifier output settles within 1.2 mV (0.1 % of the smallest full swing at
aout) 729 ns after the release at tt, 727 and 805 ns at ss_cold and ff_hot,
and 1084 ns at ss, 3.0 V, 85 C. The output is inside its band by about
300 ns, and the end of bias_fast at 700 ns moves it out again for about
90 ns, through the wiring of the drawn sink's fast and pd lines (section 11).
With the sink's schematic the wake took 263 ns at tt. col comes to rest at the
clamp level from below, because the clamp's gate rises through its replica
only once the bias is back. The figure shows the wake of the wake bench at tt
after 10 ms of power-down, from commit beca2e7, before the column rested on
the clamp.

.. image:: wake.png

At the first power-up the bias nets start from 0 V, and the sequencer holds az
and bias_fast for 10 us after a logic reset. aout settles 9.73 us after
the release at tt and within 9.82 us at the CI corners, against the 10 us
row, for the same reason.

Without vddl every level shifter comes up in its safe state: pd asserted and
every switch open, so the column draws no current of its own and the tester
pin is not tied to vdda. A shifter's latch is then decided by its detector
and by the load on its two outputs. rst_hv and inj_rst_hv drive nothing
while rst_n_hv and inj_rst_n_hv carry the 100 fF row lines, and without a
load of their own those two shifters came up with out high, closing the
pixel reset and the injection row's gate reset; each now carries the gate of
a 2/2 um NMOS. The powerup bench checks this on the whole extracted column,
on vdda ramps of 1 us and 1 ms with vddl, every logic input and the tester
pin at 0 V, at every corner, and held it at the 18 crossings of process,
supply and temperature (signoff sim at commit 411adfb).

9 Model
-------

The Python model (model/column.py) gives the CDS output as::

    V_cds = G (dV + a2 dV^2 + a3 dV^3) + V_os + n

for a swing dV at the SF gate. The noise n holds the SF gate's thermal and 1/f
spectrum through the chain's band and the CDS difference, the kT/C frozen on
Cs and on Cr, and on the pixel path the photodiode's reset noise. Each
parameter is fitted to block runs that the model bench (``model``, a command
bench of signoff/column.toml) makes at the same corner and from the same
netlists as every other bench:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Block run
     - Value at tt
   * - Follower shape (s1, s2, s3 of the column step over dV)
     - DC sweep of a pixel with the sink (bench/pixelsweep.sp)
     - 0.8252, 0.0201 /V, -0.0156 /V2
   * - Core gain, second-order term, offset
     - five reads of one pixel on a column line with the sink, the clamp
       and the extracted core, against the gate swing mapped through the
       follower's sweep (model/decks/coreread.sp)
     - 1.9976, -0.0007 /V, 0.55 mV
   * - Cin, Cf, Cs, Cr
     - the MIM instances of the extracted core, each size on an AC source
     - 2.005, 1.003, 1.003, 1.003 pF
   * - C at fd
     - AC of a pixel with its photodiode at the reset release
     - 14.7 fF
   * - White floor, 1/f coefficient, corner of the SF gate's noise
     - .noise of the column in the amplify state (bench/noise.sp), fitted
       from 100 Hz to 1 GHz at 20 points a decade
     - 30.7 nV/rtHz, 19.1 uV/rtHz at 1 Hz, 2.14 MHz

From these the model derives G = 1.6484, a gain error of the core against its
capacitor ratio of -0.12 %, a2 = 0.0238 /V and a3 = -0.0189 /V2. Its read
noise at tt is 110.4 uV: 79.7 uV of thermal noise, 53.0 uV of 1/f noise
and 55.1 uV of sampled kT/C. The noise bench gives 114.7 uV for the same
column. The figures are those of the model bench in the CI run. Its core
reads come from a pixel on the column line, so that col's settling after the
select lands in the core's offset as it does in a read (failure note "Model
at its limit after the amplifier current cut"), and start with Cs and Cr
precharged to the auto-zero level of aout as every pixel read of a frame
does (failure note "Model off the frames by the level that Cs and Cr start
from"). The noise fit weighs
every decade the same (failure note "Noise fit trading the white floor for
flicker").

The model is compared with a run of the whole chain (the nine reads of the
transfer bench, without its clamp-off reads), which it was not fitted to. It
agrees within 0.24 mV of CDS output at tt against the 2 mV row. The frames
bench makes the same fit and compares the model with the pixel reads of six
frames under the sequencer, a dark frame after the logic reset and five
frames whose swing steps from the dark level to 0.8 V. With each frame
started one clock after done of the one before, the model agrees within
0.32 mV, and with frames 10 ms apart within 0.28 mV. In the first frame
after the logic reset it reads 0.26 mV above the column. The figure
shows both, with the chain's INL and the model's error, from the model bench
at commit beca2e7.

.. image:: transfer_inl.png

The next figure shows the SF gate's noise spectrum from .noise and the model's
fit, the spectrum with the CDS weighting 4 sin^2(pi f 2 us), and its integral.

.. image:: noise.png

The model draws the long test-mode records that the transistors cannot run in
CI: eight levels, 1000 reads each, seeded. The white part is drawn at each
sample, the 1/f part on the clock grid from its fitted spectrum, and the kT/C
of each sample on its own. The tester source settles with 10 us, and the
sequencer's wait is modelled cycle for cycle. With the SF drawn at a tenth of
its gate area (the planted fault tests/faults/sf_tenth_area.patch), the
model's 1/f figure rises from 53 to 186 uV and its own row catches it, and
the read noise reaches about 220 uV, over the 150 uV of row read_noise_cut,
which catches the same fault (fit of the spectrum of a model bench run at tt
on a copy with the fault applied, and the faults of the CI run).

10 Layout
---------

Every analog block of the column is drawn by one klayout.db script with the
kit's PCells (layout/core.py, layout/pixel3t.py, layout/injrow.py,
layout/csink.py and layout/clamp.py), and the scripts share one module of
rule constants and drawing primitives (layout/kit.py). The table gives each
cell's size.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Cell
     - Size (um)
     - Area (um2)
   * - core
     - about 245 by 173
     - 42253
   * - csink
     - 17.8 by 126.86
     - 2258.1
   * - clamp
     - 17.8 by 94.74
     - 1686.4
   * - pixel3t
     - 8.9 by 8.9 (pitch)
     - 79.2 at its pitch, 90.25 over its drawn shapes
   * - injrow
     - 8.9 by 8.9 (pitch)
     - 79.2 at its pitch, 90.25 over its drawn shapes

The drawn cells of one column (the core, the sink, the clamp, sixteen pixels
and the injection row at their pitch) take 47544 um2. The areas are those
that signoff prints for each cell in the CI run.

The core holds 141 devices. Cin
and Cf form one row of a 5 by 3 cap_cmim array in common centroid (Cin Cf Cin)
with a ring of dummies, and Cs and Cr are each two half units cross-coupled in
a 2 by 2 centroid inside a 4 by 4 array. The sampled lines are shielded from
each other along their whole length, and the extracted coupling from cds_r to
cds_s is 0.049 fF. The kit's DRC finds no violation and LVS matches.

.. image:: core_layout.png

The pixel is drawn at a square pitch P of 8.9 um, 79.2 um2, the smallest at
which its three hv devices and a photodiode n-well of 25 um2 meet the kit's
rules. The photodiode n-well is 3.525 by 7.1 um, 25.03 um2 or 31.6 % of the
pixel, and is tied to fd. The kit's LVS does not extract the n-well to
substrate diode as a device, so the cell reserves its area and the benches
keep the photodiode model on fd. The injection row is drawn at the same
pitch, with its transmission gate in place of the photodiode. Each cell
carries its segment of col and of its row lines, so that cells abut in a
column and in a row, and the substrate ties along their bottom edges keep a
3 by 3 array of pixels 16.35 um inside LU.b's 20 um.

.. image:: pixel3t_layout.png

.. image:: injrow_layout.png

The sink and the clamp are each drawn in a strip two pixel pitches wide,
below the array, with col, vbn, vcn and the power-down lines leaving at an
edge. In the sink every finger is its own PCell turned on its side, so that
the 8 um gates stack along the strip. The reference diode units and the sink
units interleave in three stacks whose centroids meet in the middle one, the
input diode and its copy form an abba stack, and the PMOS diode sits in the
middle of its ten-unit mirror, each with dummies at both ends. The 1 pF hold
capacitor, 15.6 by 42.65 um, lies over the stacks. In the clamp the clamp
device's 10 um fingers and the replica clamp's two share three rows with
dummies at both ends, the detector pair interleaves around its tail, and the
three sink units on vbn stand in one line between dummies. The sink's
switched lines couple into its mirror and slow the wake (section 11).

.. image:: csink_layout.png

.. image:: clamp_layout.png

Each drawn cell is signed off alone (DRC, LVS and a capacitance-only
extraction) with one row on that block, in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Pixel follower gain, fd to col at 10 kHz, on the drawn sink (V/V)
     - 0.78 to 0.90
     - 0.8327
     - 0.8240
     - 0.8401
   * - Injection-row follower gain, tp through the closed gate to col, on the
       drawn sink (V/V)
     - 0.78 to 0.90
     - 0.8322
     - 0.8233
     - 0.8398
   * - Sink current change from col = 1.0 V to 2.0 V (%)
     - at most 0.5
     - 0.027
     - 0.024
     - 0.033
   * - Clamp level against the replica's nr, clamp alone on 8 uA (mV)
     - -10 to 20
     - -0.25
     - -0.25
     - -0.27
   * - Core gain alone, col to aout (V/V)
     - 1.95 to 2.02
     - 1.993
     - 1.994
     - 1.988

The sequencer core, placed and routed by the kit's stock OpenROAD flow at
10 MHz, holds 324 standard cells (43 flip-flops) in 4724.7 um2 of cell
area, on a 150 by 150 um die (flow bench of the CI run).

11 Known limits and open items
------------------------------

- The wake after 10 ms of power-down takes 729 to 805 ns at the CI corners,
  over the 500 ns stretch row, and 1084 ns at ss, 3.0 V, 85 C, over its own
  1000 ns row, which stands in signoff/pending. The first power-up takes up
  to 9.82 us against 10 us. The end of bias_fast kicks the sink's mirror
  through the wiring of the drawn sink's fast and pd lines: the extracted
  sink without the wiring capacitance of those four lines gave 266 ns, and
  four layout changes did not bring the wake under 500 ns.
- The wake figures hold for a power-down of at most 1 s. After 1 s the wake
  takes 1206 ns at ss, 3.6 V, 85 C (signoff sim of the wake bench at that
  crossing, commit 6fd6e54) and 2142 ns at ss, 3.0 V, 85 C (the wake bench's 1
  s case in the CI run), against 1000 ns. At ff_hot a power-down of 3 s or 10
  s leaves vbn drooped 0.95 V, at its floor, and the wake takes 1050 ns (the
  wake bench with its 1 s hold made 3 s and 10 s, signoff sim at commit
  6fd6e54), against 942 ns after 1 s.
- vcn moves 54.8 mV at ff_hot (39.6 mV at tt) in the 10 ns after a
  select opens, when az closes with it and every aout steps back to its
  auto-zero level, against the budget of 30 mV, and settles within about
  50 ns. It comes after both samples of the read and 1.4 us before the next
  one. At the select's closing vcn moves up to 31.2 mV (ss_cold).
  A capacitor on vcn of 0.5 or 1 pF, or 1 pF held through power-down, met
  the budget but broke a wake row each time, so none is built and both rows
  stand in signoff/pending.
- vbn moves 1.90 mV at ss_cold as a select closes, against 1 mV, through the
  gate of the clamp detector's tail device, and the row stands in
  signoff/pending.
- The clamp stands 0.054 V over the sink's edge at ss, 3.0 V, 85 C, against
  0.05 V, and in an overexposed read x rises 0.346 V above vdda at ff_hot,
  against 0.4 V.
- az_hv_n and azl cross the held sample lines with 0.1 to 0.4 fF, so the held
  samples move by about 1 mV when az rises as the select opens, inside the
  hold window. The shift is the same in every read.
- With a pixel held at its photodiode's forward limit the SF gate stands up
  to about 4.2 V below its drain at 3.6 V in the cold. That stress has not
  been checked against the kit's limits.
- The crossings of process, supply and temperature, the plots and the
  dark-read spread were not made again for this release.
- The open items are the wake at ss, 3.0 V, 85 C and the three select-kick
  rows, listed in signoff/pending.
