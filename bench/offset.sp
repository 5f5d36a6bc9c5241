offset: column offset from dark reads of two rows
* ==============================================================================
* offset.sp  dark reads of two rows at the CDS output
* ==============================================================================
* Both rows are reset to vdda together, as at a global reset release, and
* read in turn with the reset open at the signal sample, as the sequencer
* reads them. Row a is the column's own active row, driven through the core's
* shifters. Row b is one more pixel on col, whose row lines come from their
* own pair of shifters with the same line loads, as a row driver gives them.
* Before the release, row a is read once with its reset held, which leaves
* the amplifier and sampler alone.
.option method=gear

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Reads start at r0 (reset held), ra and rb, 5.1 us apart, with the sequencer's
* phases: az to +1.0 us, shs +1.1 to +1.4 us, reset closed at +1.6 us, shr
* +3.0 to +3.4 us, select off at +3.5 us.
.param r0    = 0.5u
.param trel  = 4.4u
.param ra    = 5.6u
.param rb    = 10.7u
.param tedge = 2n
.param vl    = {vdd_logic}
.param group = 16

* ------------------------------------------------------------------------------
* Supplies and logic drive
* ------------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddl   vddl   0 {vdd_logic}
vlpd   l_pd   0 0
vlfast l_fast 0 0
vlaz   l_az   0 pwl(0 {vl}
+ {r0+1u} {vl} {r0+1u+tedge} 0 {ra} 0 {ra+tedge} {vl} {ra+1u} {vl} {ra+1u+tedge} 0
+ {rb} 0 {rb+tedge} {vl} {rb+1u} {vl} {rb+1u+tedge} 0)
vlshs  l_shs  0 pwl(0 0
+ {r0+1.1u} 0 {r0+1.1u+tedge} {vl} {r0+1.4u} {vl} {r0+1.4u+tedge} 0
+ {ra+1.1u} 0 {ra+1.1u+tedge} {vl} {ra+1.4u} {vl} {ra+1.4u+tedge} 0
+ {rb+1.1u} 0 {rb+1.1u+tedge} {vl} {rb+1.4u} {vl} {rb+1.4u+tedge} 0)
vlshr  l_shr  0 pwl(0 0
+ {r0+3u} 0 {r0+3u+tedge} {vl} {r0+3.4u} {vl} {r0+3.4u+tedge} 0
+ {ra+3u} 0 {ra+3u+tedge} {vl} {ra+3.4u} {vl} {ra+3.4u+tedge} 0
+ {rb+3u} 0 {rb+3u+tedge} {vl} {rb+3.4u} {vl} {rb+3.4u+tedge} 0)
vlsel  l_sel  0 pwl(0 0 {r0} 0 {r0+tedge} {vl} {r0+3.5u} {vl} {r0+3.5u+tedge} 0
+ {ra} 0 {ra+tedge} {vl} {ra+3.5u} {vl} {ra+3.5u+tedge} 0)
vlrst  l_rst  0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0 {ra+1.6u} 0 {ra+1.6u+tedge} {vl})
vlisel l_isel 0 0
vlirst l_irst 0 {vl}
vlitg  l_itg  0 0
rlpd   l_pd   pd        1k
rlfast l_fast bias_fast 1k
rlaz   l_az   az        1k
rlshs  l_shs  shs       1k
rlshr  l_shr  shr       1k
rlsel  l_sel  sel       1k
rlrst  l_rst  rst       1k
rlisel l_isel inj_sel   1k
rlirst l_irst inj_rst   1k
rlitg  l_itg  inj_tg    1k

* ------------------------------------------------------------------------------
* Column and the second row
* ------------------------------------------------------------------------------
.param iph = 0 tp_level = 3.0
.include bench/dut.sp
.include ip/lvlshift.sp

vlselb l_selb 0 pwl(0 0 {rb} 0 {rb+tedge} {vl} {rb+3.5u} {vl} {rb+3.5u+tedge} 0)
vlrstb l_rstb 0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0 {rb+1.6u} 0 {rb+1.6u+tedge} {vl})
rlselb l_selb selb_l 1k
rlrstb l_rstb rstb_l 1k
xlselb selb_l selb     selb_n   vddl vdda 0 lvlshift
xlrstb rstb_l rstb_hv  rstb     vddl vdda 0 lvlshift
cselb  selb   0 100f
crstb  rstb   0 100f
xrowb  fdb xcol.col selb rstb vdda 0 pixel3t
xpdb   fdb 0 photodiode iph={iph}

* ------------------------------------------------------------------------------
* Rest of the array on the shared bias lines
* ------------------------------------------------------------------------------
.include bench/array_rest.sp

.control
set noaskquit

* times follow r0 = 0.5u, ra = 5.6u and rb = 10.7u above, and run 50 ns past
* the last sample
tran 2n 15.65u

* ------------------------------------------------------------------------------
* Samples of the three reads
* ------------------------------------------------------------------------------
meas tran vs0  find v(cds_s) at=5.4u
meas tran vr0  find v(cds_r) at=5.4u
meas tran vsa  find v(cds_s) at=10.5u
meas tran vra  find v(cds_r) at=10.5u
meas tran vsb  find v(cds_s) at=15.6u
meas tran vrb  find v(cds_r) at=15.6u
meas tran fdsa find v(fd)  at=7.0u
meas tran fdra find v(fd)  at=9.0u
meas tran fdsb find v(fdb) at=12.1u
meas tran fdrb find v(fdb) at=14.1u
meas tran vbnop find v(vbn) at=7.0u

* ------------------------------------------------------------------------------
* Column offset, pixel difference and amplifier offset
* ------------------------------------------------------------------------------
* The mean of the two rows is the column's offset, in which each pixel's own
* spread enters with half its variance. Their difference carries the pixel
* fixed-pattern noise alone.
let outa   = 1000*(vsa - vra)
let outb   = 1000*(vsb - vrb)
let offset = (outa + outb)/2
let diff   = outa - outb
let held   = 1000*(vs0 - vr0)
let swinga = 1000*(fdra - fdsa)
let swingb = 1000*(fdrb - fdsb)
let vbnmv  = 1000*vbnop
echo "cds_offset_mv = $&offset"
echo "pixel_diff_mv = $&diff"
echo "amp_offset_mv = $&held"
echo "cds_row_a_mv = $&outa"
echo "cds_row_b_mv = $&outb"
echo "swing_dark_a_mv = $&swinga"
echo "swing_dark_b_mv = $&swingb"
echo "vbn_mv = $&vbnmv"
.endc
.end
