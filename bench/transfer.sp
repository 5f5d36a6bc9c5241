transfer: column gain and linearity over the SF gate swing
* ==============================================================================
* transfer.sp  gain, INL and output floor over nine reads
* ==============================================================================
.include bench/models.sp
.include ip/column.sp
.include bench/reads.sp
.include bench/measure.sp
.param tpix = 0.3u
.param fd0 = {vdd}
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
* Pixel preset to fd0
* ------------------------------------------------------------------------------
* A bench switch holds fd until tpre in place of .ic, because a failed
* operating point falls back to a transient one that drops the .ic.
vpre  pre  0 {fd0}
vgpre gpre 0 pwl(0 1 {tpre} 1 {tpre+tedge} 0)
spre  pre  fd gpre 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e15

.control
set noaskquit
let levels = vector(9)
let swing  = vector(9)
let cdsout = vector(9)
let colsw  = vector(9)
let aoutlo = vector(9)
let aoutfloor = 0
let vdda_v = 0

* ------------------------------------------------------------------------------
* Nine reads, fd from vdda down by 0.8 V
* ------------------------------------------------------------------------------
let k = 0
while k < 9
  op
  let vtop = v(vdda)
  let lev = vtop - 0.1*k
  alterparam fd0 = $&lev
  reset
  tran 2n 5.3u
  meas tran fds find v(fd) at=1.7u
  meas tran fdr find v(fd) at=3.7u
  meas tran cols find v(xcol.col) at=1.7u
  meas tran colr find v(xcol.col) at=3.7u
  meas tran vs find v(cds_s) at=5.2u
  meas tran vr find v(cds_r) at=5.2u
  meas tran alow find v(xcol.aout) at=3.7u
  let const.swing[k]  = fdr - fds
  let const.cdsout[k] = vs - vr
  let const.colsw[k]  = colr - cols
  let const.aoutlo[k] = alow
  let k = k + 1
end

* output floor: the level where the M3 and M4 stack leaves saturation
op
let const.aoutfloor = v(xcol.xcore.xamp.n1) + @n.xcol.xcore.xamp.xm3.nsg13_hv_nmos[vdss]
setplot const

* ------------------------------------------------------------------------------
* Slope, INL, follower gain
* ------------------------------------------------------------------------------
let gain = lsq_slope(swing, cdsout)
let inl  = inl_pct(swing, cdsout, 0.8)
let asf  = (colsw[8] - colsw[1])/(swing[8] - swing[1])
let last = (cdsout[8] - cdsout[7])/(swing[8] - swing[7])
let lastr = last/gain
let alo  = aoutlo[8]
let sw8  = swing[8]
echo "gain = $&gain"
echo "inl_pct = $&inl"
echo "a_sf = $&asf"
echo "last_step_slope_ratio = $&lastr"
let margin = alo - aoutfloor
echo "aout_lowest_v = $&alo"
echo "aout_floor_v = $&aoutfloor"
echo "aout_floor_margin_v = $&margin"
echo "swing_probed_v = $&sw8"
.endc
.end
