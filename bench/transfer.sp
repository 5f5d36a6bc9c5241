transfer: column gain and linearity over the SF gate swing
* ==============================================================================
* transfer.sp  gain, INL and output floor over nine reads
* ==============================================================================
.include bench/reads.sp
.include bench/measure.sp
.include bench/replica.sp
.param tpix = 0.3u
.param fd0 = {vdd}
.param tpre = 0.1u
.param clamp_off_reads = 9
.csparam clamp_off_reads = {clamp_off_reads}
.option method=gear

* ------------------------------------------------------------------------------
* Column, its supplies and loads
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
.param iph = 0 tp_level = 3.0
.include bench/dut.sp
xrep vbn vcn vdda 0 replica

* ------------------------------------------------------------------------------
* Pixel preset to fd0
* ------------------------------------------------------------------------------
* A bench switch holds fd until tpre in place of .ic, because a failed
* operating point falls back to a transient one that drops the .ic.
vpre  pre  0 {fd0}
vgpre gpre 0 pwl(0 1 {tpre} 1 {tpre+tedge} 0)
spre  pre  fd gpre 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e15

* ------------------------------------------------------------------------------
* Clamp disable
* ------------------------------------------------------------------------------
* A bench switch pulls the clamp's gate line rcl, a labelled net of the drawn
* clamp, to vss for the clamp-off reads. The clamp device stays on col as a
* load, and its replica's current goes into the switch.
vgoff goff 0 0
soff  xcol.xclamp.rcl 0 goff 0 clampoff
.model clampoff sw vt=0.5 vh=0 ron=10 roff=1e15

.control
set noaskquit
let levels = vector(9)
let swing  = vector(9)
let cdsout = vector(9)
let swingoff  = vector(9)
let cdsoutoff = vector(9)
let colsw  = vector(9)
let aoutlo = vector(9)
let aoutfloor = 0
let vdda_v = 0
let sattop = vector(4)
let satbot = vector(4)
let vdsat = vector(4)

* ------------------------------------------------------------------------------
* Dark drop of fd, read from vdda
* ------------------------------------------------------------------------------
* Row select and photodiode leakage take fd down before the signal sample,
* so the dark read already has a swing. The levels are set from this drop
* so that the probed swing runs from it to the specified 0.8 V. The drop
* shrinks by about 5 % of the level step below vdda, hence 0.95.
let vtop = 0
let drop = 0
let k = 0
op
let const.vtop = v(vdda)
tran 2n 1.75u
meas tran fddark find v(fd) at=1.7u
let const.drop = const.vtop - fddark

* ------------------------------------------------------------------------------
* Nine reads over the swing
* ------------------------------------------------------------------------------
let k = 0
while k < 9
  op
  if k = 0
    let const.vdsat[0] = abs(@n.xrep.xamp.xm1.nsg13_hv_pmos[vdss])
    let const.vdsat[1] = abs(@n.xrep.xamp.xm2.nsg13_hv_pmos[vdss])
    let const.vdsat[2] = @n.xrep.xamp.xm3.nsg13_hv_nmos[vdss]
    let const.vdsat[3] = @n.xrep.xamp.xm4.nsg13_hv_nmos[vdss]
  end
  let target = const.drop + (0.8 - const.drop)*k/8
  let lev = const.vtop - (target - const.drop)/0.95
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
  let point_swing = fdr - fds
  let point_cds = vs - vr
  echo "point $&point_swing $&point_cds"
  let const.colsw[k]  = colr - cols
  let const.aoutlo[k] = alow

  * saturation margins of M1 to M4 at the top (signal sample of the dark
  * read) and at the bottom (reset sample of the largest read). p1 and n1
  * are taken from the replica, where M2 and M3 hold them at the same
  * levels as in the core, because the core's inner nets have no names
  * once it is extracted.
  if (k = 0) | (k = 8)
    let m1 = v(vdda) - v(xrep.xamp.p1) - const.vdsat[0]
    let m2 = v(xrep.xamp.p1) - v(xcol.aout) - const.vdsat[1]
    let m3 = v(xcol.aout) - v(xrep.xamp.n1) - const.vdsat[2]
    let m4 = v(xrep.xamp.n1) - const.vdsat[3]
    let it = floor(length(time)*(1 - mean(time ge 1.7u)))
    let ib = floor(length(time)*(1 - mean(time ge 3.7u)))
    if k = 0
      let const.sattop[0] = m1[it]
      let const.sattop[1] = m2[it]
      let const.sattop[2] = m3[it]
      let const.sattop[3] = m4[it]
    else
      let const.satbot[0] = m1[ib]
      let const.satbot[1] = m2[ib]
      let const.satbot[2] = m3[ib]
      let const.satbot[3] = m4[ib]
    end
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Same reads with the clamp disabled
* ------------------------------------------------------------------------------
* The clamp's gate is pulled to vss after every reset, so these reads differ
* from those above by the clamp alone. Without the clamp col
* rests at 0 V, and the larger select step lifts fd further through the
* follower. A first read at the top level measures that lift, and every level
* is preset lower by it, so that both loops read the same nine swings.
* The model's chain run compares the clamped reads alone and sets
* clamp_off_reads to 0.
setplot const
let shift = 0
if clamp_off_reads > 0
  let lev = vtop
  alterparam fd0 = $&lev
  reset
  alter vgoff dc = 1
  tran 2n 3.75u
  meas tran fds find v(fd) at=1.7u
  meas tran fdr find v(fd) at=3.7u
  let const.shift = const.swing[0] - (fdr - fds)

  let k = 0
  while k < clamp_off_reads
    let target = const.drop + (0.8 - const.drop)*k/8
    let lev = const.vtop - (target - const.drop)/0.95 - const.shift
    alterparam fd0 = $&lev
    reset
    alter vgoff dc = 1
    tran 2n 5.3u
    meas tran fds find v(fd) at=1.7u
    meas tran fdr find v(fd) at=3.7u
    meas tran vs find v(cds_s) at=5.2u
    meas tran vr find v(cds_r) at=5.2u
    let const.swingoff[k]  = fdr - fds
    let const.cdsoutoff[k] = vs - vr
    let point_swing = fdr - fds
    let point_cds = vs - vr
    echo "point_off $&point_swing $&point_cds"
    let k = k + 1
  end
end

* output floor: the level where the M3 and M4 stack leaves saturation
op
let const.aoutfloor = v(xrep.xamp.n1) + @n.xrep.xamp.xm3.nsg13_hv_nmos[vdss]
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
if clamp_off_reads > 0
  let inloff = inl_pct(swingoff, cdsoutoff, 0.8)
  let inlshift = abs(inl - inloff)
  echo "inl_noclamp_pct = $&inloff"
  echo "inl_clamp_shift_pct = $&inlshift"
  let liftoff = 1000*shift
  let swingerr = 1000*vecmax(abs(swingoff - swing))
  echo "clamp_off_fd_lift_mv = $&liftoff"
  echo "clamp_off_swing_error_mv = $&swingerr"
end
echo "a_sf = $&asf"
echo "last_step_slope_ratio = $&lastr"
let margin = alo - aoutfloor
echo "aout_lowest_v = $&alo"
echo "aout_floor_v = $&aoutfloor"
echo "aout_floor_margin_v = $&margin"
echo "swing_probed_v = $&sw8"
let stop = vecmin(sattop)
let sbot = vecmin(satbot)
let smin = min(stop, sbot)
print sattop satbot
echo "sat_margin_top_v = $&stop"
echo "sat_margin_bottom_v = $&sbot"
echo "sat_margin_min_v = $&smin"
.endc
.end
