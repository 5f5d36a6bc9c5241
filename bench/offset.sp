offset: CDS output of a dark pixel read
* ==============================================================================
* offset.sp  CDS output at zero light, one pixel read
* ==============================================================================
.include bench/models.sp
.include ip/column.sp
.include bench/reads.sp
.param tpix = 0.3u
.param tpre = 0.1u
.option method=gear

* ------------------------------------------------------------------------------
* Column, its supplies and loads
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
xbias vdda ibias pd 0 biassrc
xpd   fd 0 photodiode iph=0
xtp   tp 0 testerpin level=3.0
xcol  vdda vddl 0 ibias tp fd pd bias_fast az shs shr sel rst
+ inj_sel inj_rst inj_tg cds_s cds_r column
xadcs cds_s 0 adcload
xadcr cds_r 0 adcload

* ------------------------------------------------------------------------------
* Pixel preset to vdda
* ------------------------------------------------------------------------------
* fd is held by a bench switch until tpre in place of .ic, because a failed
* operating point falls back to a transient one that drops the .ic, which
* happened in most mismatch samples.
vpre  pre  0 {vdd}
vgpre gpre 0 pwl(0 1 {tpre} 1 {tpre+tedge} 0)
spre  pre  fd gpre 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e15

.control
set noaskquit

* ------------------------------------------------------------------------------
* Dark read from a reset pixel
* ------------------------------------------------------------------------------
tran 2n 5.3u
meas tran fds find v(fd) at=1.7u
meas tran fdr find v(fd) at=3.7u
meas tran vs  find v(cds_s) at=5.2u
meas tran vr  find v(cds_r) at=5.2u

* ------------------------------------------------------------------------------
* Offset and probed swing
* ------------------------------------------------------------------------------
* The swing left by row select stays in the figure. The row takes the spread
* over mismatch samples, and the nominal part is common to all of them.
let offset = 1000*(vs - vr)
let swing  = 1000*(fdr - fds)
echo "cds_offset_mv = $&offset"
echo "swing_dark_mv = $&swing"
.endc
.end
