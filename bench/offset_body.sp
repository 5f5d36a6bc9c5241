* ==============================================================================
* offset_body.sp  two dark rows read on the column in its array
* ==============================================================================
* Included by bench/offset.sp and bench/darkread.sp, which define the read
* row cell readrow and the number of reads (1 or 2). Both rows are reset to vdda together, as at a global
* reset release, and read in turn as the sequencer reads them, each on its
* own pair of row drivers. The column's row 0 stays deselected and in reset,
* a load row.
.option method=gear trtol=1

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The rows are released at trel and integrate 2 us, as in the sequencer's
* frame, with shs and shr closed together from +0.2 to +0.7 us to precharge
* Cs and Cr. Reads start at ra and rb, 5.1 us apart, with its phases: az
* opens at +1.0 us, shs +1.1 to +1.4 us, reset closed at +1.6 us, shr +2.2 to
* +3.4 us, select off and az closed at +3.5 us.
.param trel  = 0.5u
.param ra    = 2.5u
.param rb    = 7.6u
.param tedge = 2n
.param trow  = 10n
.param vl    = {vdd_logic}
.param group = 32
.csparam reads = {reads}

* ------------------------------------------------------------------------------
* Supplies and logic drive
* ------------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddl   vddl   0 {vdd_logic}
vlpd   l_pd   0 0
vlfast l_fast 0 0
vlaz   l_az   0 pwl(0 {vl}
+ {ra+1u} {vl} {ra+1u+tedge} 0 {ra+3.5u} 0 {ra+3.5u+tedge} {vl}
+ {rb+1u} {vl} {rb+1u+tedge} 0 {rb+3.5u} 0 {rb+3.5u+tedge} {vl})
vlshs  l_shs  0 pwl(0 0
+ {trel+0.2u} 0 {trel+0.2u+tedge} {vl} {trel+0.7u} {vl} {trel+0.7u+tedge} 0
+ {ra+1.1u} 0 {ra+1.1u+tedge} {vl} {ra+1.4u} {vl} {ra+1.4u+tedge} 0
+ {rb+1.1u} 0 {rb+1.1u+tedge} {vl} {rb+1.4u} {vl} {rb+1.4u+tedge} 0)
vlshr  l_shr  0 pwl(0 0
+ {trel+0.2u} 0 {trel+0.2u+tedge} {vl} {trel+0.7u} {vl} {trel+0.7u+tedge} 0
+ {ra+2.2u} 0 {ra+2.2u+tedge} {vl} {ra+3.4u} {vl} {ra+3.4u+tedge} 0
+ {rb+2.2u} 0 {rb+2.2u+tedge} {vl} {rb+3.4u} {vl} {rb+3.4u+tedge} 0)
vlsel  l_sel  0 0
vlrst  l_rst  0 {vl}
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
* Column under test
* ------------------------------------------------------------------------------
.param iph = 0 tp_level = 3.0
.include bench/dut.sp
.include ip/lvlshift.sp

* ------------------------------------------------------------------------------
* Read rows and their drivers
* ------------------------------------------------------------------------------
vlsela l_sela 0 pwl(0 0 {ra} 0 {ra+tedge} {vl} {ra+3.5u} {vl} {ra+3.5u+tedge} 0)
vlrsta l_rsta 0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0 {ra+1.6u} 0 {ra+1.6u+tedge} {vl})
vlselb l_selb 0 pwl(0 0 {rb} 0 {rb+tedge} {vl} {rb+3.5u} {vl} {rb+3.5u+tedge} 0)
vlrstb l_rstb 0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0 {rb+1.6u} 0 {rb+1.6u+tedge} {vl})
rlsela l_sela sela_l 1k
rlrsta l_rsta rsta_l 1k
rlselb l_selb selb_l 1k
rlrstb l_rstb rstb_l 1k
xlsela sela_l sela    sela_n  vddl vdda 0 lvlshift
xlrsta rsta_l rsta_hv rsta    vddl vdda 0 lvlshift
xlselb selb_l selb    selb_n  vddl vdda 0 lvlshift
xlrstb rstb_l rstb_hv rstb    vddl vdda 0 lvlshift
csela  sela   0 100f
crsta  rsta   0 100f
cselb  selb   0 100f
crstb  rstb   0 100f
xrowa  fda xcol.col sela rsta vdda 0 readrow
xrowb  fdb xcol.col selb rstb vdda 0 readrow
xpda   fda 0 photodiode iph={iph}
xpdb   fdb 0 photodiode iph={iph}

* ------------------------------------------------------------------------------
* Rest of the array
* ------------------------------------------------------------------------------
* 128 more columns in four merged groups of 32, each on its own bias current
* and row drivers, reading the same rows at the same time. A device's draw
* scales with its area, so a group takes the mean draw of its 32 columns and
* the four groups give the shared lines the spread of 128 columns, as eight
* groups of 16 do, with half the devices.
vgsela g_sela 0 pwl(0 0 {ra} 0 {ra+trow} {vdd} {ra+3.5u} {vdd} {ra+3.5u+trow} 0)
vgrsta g_rsta 0 pwl(0 0 {trel} 0 {trel+trow} {vdd} {ra+1.6u} {vdd} {ra+1.6u+trow} 0)
vgselb g_selb 0 pwl(0 0 {rb} 0 {rb+trow} {vdd} {rb+3.5u} {vdd} {rb+3.5u+trow} 0)
vgrstb g_rstb 0 pwl(0 0 {trel} 0 {trel+trow} {vdd} {rb+1.6u} {vdd} {rb+1.6u+trow} 0)
.include bench/array_group.sp
.include bench/array_rest.sp

.control
set noaskquit

* 50 ns past the last sample
if reads > 1
  tran 10n 12.55u
else
  tran 10n 7.45u
end

* ------------------------------------------------------------------------------
* Samples of row a
* ------------------------------------------------------------------------------
meas tran vsa  find v(cds_s) at=7.4u
meas tran vra  find v(cds_r) at=7.4u
meas tran fdsa find v(fda)   at=3.9u
meas tran fdra find v(fda)   at=5.9u
meas tran vbnop find v(vbn)  at=3.9u
let outa   = 1000*(vsa - vra)
let swinga = 1000*(fdra - fdsa)
let vbnmv  = 1000*vbnop
echo "cds_row_a_mv = $&outa"
echo "swing_dark_a_mv = $&swinga"
echo "vbn_mv = $&vbnmv"

* ------------------------------------------------------------------------------
* Column offset, the mean of the rows read
* ------------------------------------------------------------------------------
if reads > 1
  meas tran vsb  find v(cds_s) at=12.5u
  meas tran vrb  find v(cds_r) at=12.5u
  meas tran fdsb find v(fdb)   at=9.0u
  meas tran fdrb find v(fdb)   at=11.0u
  let outb   = 1000*(vsb - vrb)
  let offset = (outa + outb)/2
  let swingb = 1000*(fdrb - fdsb)
  echo "cds_row_b_mv = $&outb"
  echo "swing_dark_b_mv = $&swingb"
else
  let offset = outa
end
echo "cds_offset_mv = $&offset"
.endc
