inject: gain through test injection against pixel-path gain
* ==============================================================================
* inject.sp  injection gain against pixel gain, two levels each
* ==============================================================================
.include bench/reads.sp
.param tpix  = 0.3u
.param tinj  = 5.5u
.param tpre  = 0.1u
.param fd0   = {vdd}
.param tplev = {vdd}
.option method=gear

* ------------------------------------------------------------------------------
* Column, its supplies and loads
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
.param iph = 0 tp_level = {tplev}
.include bench/dut.sp

* ------------------------------------------------------------------------------
* Pixel preset to fd0
* ------------------------------------------------------------------------------
* fd is held by a bench switch until tpre in place of .ic, because a failed
* operating point falls back to a transient one that drops the .ic.
vpre  pre  0 {fd0}
vgpre gpre 0 pwl(0 1 {tpre} 1 {tpre+tedge} 0)
spre  pre  fd gpre 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e15

.control
set noaskquit
let target  = vector(2)
let tplevel = vector(2)
let pixsw   = vector(2)
let pixcds  = vector(2)
let injsw   = vector(2)
let injcds  = vector(2)
let vtop    = 0
let drop    = 0
let fdlev   = 0
let tplev   = 0
let k       = 0
let target[0] = 0.25
let target[1] = 0.65

* ------------------------------------------------------------------------------
* Dark drop of fd, read from vdda
* ------------------------------------------------------------------------------
* Row select and photodiode leakage take fd down by 0.15 to 0.35 V before the
* signal sample, depending on the corner. The pixel levels are set from this
* drop, and the probed fd signal level of each becomes the tester level, so
* both slopes span the same gate range.
tran 2n 1.75u
meas tran fdsel find v(fd) at=1.7u
let const.vtop = v(vdda)[0]
let const.drop = const.vtop - fdsel

* ------------------------------------------------------------------------------
* Pixel signal level at each target swing
* ------------------------------------------------------------------------------
* The drop shrinks by about 5 % of the level step below vdda, hence 0.95.
let const.k = 0
while const.k < 2
  let const.fdlev = vtop - max(0, target[k] - drop)/0.95
  alterparam fd0 = $&const.fdlev
  reset
  tran 2n 1.75u
  meas tran fdsig find v(fd) at=1.7u
  let const.tplevel[k] = fdsig
  let const.k = const.k + 1
end

* ------------------------------------------------------------------------------
* Pixel read, then injection read, at each level
* ------------------------------------------------------------------------------
let const.k = 0
while const.k < 2
  let const.fdlev = vtop - max(0, target[k] - drop)/0.95
  let const.tplev = tplevel[k]
  alterparam fd0 = $&const.fdlev
  alterparam tplev = $&const.tplev
  reset
  tran 2n 10.5u

  meas tran pfds find v(fd) at=1.7u
  meas tran pfdr find v(fd) at=3.7u
  meas tran pvs  find v(cds_s) at=5.2u
  meas tran pvr  find v(cds_r) at=5.2u

  meas tran igs  find v(xcol.xinj.gate) at=6.9u
  meas tran igr  find v(xcol.xinj.gate) at=8.9u
  meas tran ivs  find v(cds_s) at=10.4u
  meas tran ivr  find v(cds_r) at=10.4u

  let const.pixsw[k]  = pfdr - pfds
  let const.pixcds[k] = pvs - pvr
  let const.injsw[k]  = igr - igs
  let const.injcds[k] = ivs - ivr
  let const.k = const.k + 1
end
setplot const

* ------------------------------------------------------------------------------
* Slopes and match
* ------------------------------------------------------------------------------
let gain_pix = (pixcds[1] - pixcds[0])/(pixsw[1] - pixsw[0])
let gain_inj = (injcds[1] - injcds[0])/(injsw[1] - injsw[0])
let match    = 100*abs(gain_inj/gain_pix - 1)
print drop tplevel pixsw pixcds injsw injcds
echo "gain_pix = $&gain_pix"
echo "gain_inj = $&gain_inj"
echo "gain_match_pct = $&match"
.endc
.end
