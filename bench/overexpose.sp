overexpose: overexposed pixel read and the injection read after it
* ==============================================================================
* overexpose.sp  overexposed and brightest reads, memory, clamp margin
* ==============================================================================
.include bench/reads.sp
.param tpix = 0.3u
.param tinj = 5.3u
.param fd0 = 0.2
.param tpre = 0.1u
.option method=gear

* ------------------------------------------------------------------------------
* Column, its supplies and loads
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}

* bench/dut.sp with the photodiode that carries forward bias
.include bench/models.sp
.include ip/column.sp

.param iph = 1n
vmbias vdda  vdda_bias 0
xbias  vdda_bias ibias pd 0 biassrc
xpd    fd    0 photodiode_fwd iph={iph}
xtp    tp    0 testerpin level={vdd - 0.4}
xcol   vdda vddl 0 ibias vbn vcn tp fd pd bias_fast az shs shr sel rst
+      inj_sel inj_rst inj_tg cds_s cds_r column
xadcs  cds_s 0 adcload
xadcr  cds_r 0 adcload

* ------------------------------------------------------------------------------
* Pixel preset to fd0 until tpre
* ------------------------------------------------------------------------------
vpre  pre  0 {fd0}
vgpre gpre 0 pwl(0 1 {tpre} 1 {tpre+tedge} 0)
spre  pre  fd gpre 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e15

* ------------------------------------------------------------------------------
* Sink copy for its saturation edge
* ------------------------------------------------------------------------------
* A powered-up copy of csink on its own bias source, with its column line
* forced, gives the col level where the sink current falls.
xbref  vdda ibref 0 0 biassrc
vcref  cref  0 1.5
vrpd   rpd   0 0
vrpdn  rpdn  0 {vdd}
vrfast rfast 0 0
vrfn   rfastn 0 {vdd}
xsref  cref ibref vbref vcnref rpd rpdn rfast rfastn vdda 0 csink

.control
set noaskquit
save v(xcol.col) v(xcol.x) v(vdda) v(cds_s) v(cds_r) v(fd)
let vtop = 0
let colread = 0
let colrun = 0
let inj3 = 0
let xpeak = 0
let clamplevel = 0
let cdsover = 0
let cdsfull = 0
let inj1 = 0
let inj2 = 0
let edge = 0
let cdsbright = 0
let brightfd = 0
let brightcol = 0
let brightx = 0
let brightna = 0

* ------------------------------------------------------------------------------
* Overexposed read, then the injection read
* ------------------------------------------------------------------------------
* fd is preset to 0.2 V and discharged by 1 nA, so the follower is off and
* the clamp carries the sink current at the signal sample. The select edge
* kicks col a few mV under vss in every read, dark or bright, so col_lowest_v
* starts 50 ns after it and ends when select falls.
tran 2n 8.8u
let const.vtop = v(vdda)[0]
let lowrun = vecmin(v(xcol.col))
let lowread = vecmin(v(xcol.col) + 10*((time lt 0.35u) + (time gt 3.8u)))
let xpeak = vecmax(v(xcol.x) - v(vdda))
meas tran clampv find v(xcol.col) at=1.7u
meas tran vso find v(cds_s) at=5.15u
meas tran vro find v(cds_r) at=5.15u
meas tran vsi1 find v(cds_s) at=8.78u
meas tran vri1 find v(cds_r) at=8.78u
let const.cdsover = vso - vro
let const.inj1 = vsi1 - vri1
let const.colread = lowread
let const.colrun = lowrun
let const.xpeak = max(xpeak, 0)
let const.clamplevel = clampv

* ------------------------------------------------------------------------------
* Dark read, then the same injection read
* ------------------------------------------------------------------------------
let fdark = const.vtop
alterparam fd0 = $&fdark
alterparam iph = 0
reset
tran 2n 8.8u
meas tran vsi2 find v(cds_s) at=8.78u
meas tran vri2 find v(cds_r) at=8.78u
let const.inj2 = vsi2 - vri2

* ------------------------------------------------------------------------------
* Full-swing read
* ------------------------------------------------------------------------------
* The preset holds fd 0.8 V under vdda through the signal sample, so the swing
* is exactly full scale and no dark drop adds to it.
let full = const.vtop - 0.8
alterparam fd0 = $&full
alterparam tpre = 1.75u
reset
tran 2n 8.8u
meas tran vsf find v(cds_s) at=5.15u
meas tran vrf find v(cds_r) at=5.15u
meas tran vsi3 find v(cds_s) at=8.78u
meas tran vri3 find v(cds_r) at=8.78u
let const.cdsfull = vsf - vrf
let const.inj3 = vsi3 - vri3

* ------------------------------------------------------------------------------
* Brightest pixel, at the photodiode's forward limit
* ------------------------------------------------------------------------------
* fd starts at 0 V and ten times the overexposed photocurrent drives it below
* vss, until the photodiode's forward current takes the whole photocurrent.
let ibright = 10n
let const.brightna = 1e9*ibright
alterparam fd0 = 0
alterparam iph = $&ibright
alterparam tpre = 0.1u
reset
tran 2n 5.3u
let lowbright = vecmin(v(xcol.col) + 10*((time lt 0.35u) + (time gt 3.8u)))
let xbright = vecmax(v(xcol.x) - v(vdda))
meas tran fdb find v(fd) at=1.7u
meas tran vsb find v(cds_s) at=5.15u
meas tran vrb find v(cds_r) at=5.15u
let const.cdsbright = vsb - vrb
let const.brightfd = fdb
let const.brightcol = lowbright
let const.brightx = max(xbright, 0)

* ------------------------------------------------------------------------------
* Sink saturation edge
* ------------------------------------------------------------------------------
* The edge is the higher of the col level where the current falls by 1 % from
* its value at 1.5 V and the level below which the cascode's source ncas, a
* labelled net of the drawn sink, follows col by more than 4 %. The drawn
* sink's devices have no names to read a saturation voltage from. On the
* drawn sink the 4 % level lay 10 to 15 mV above the level where the
* schematic cascode's drain-source voltage meets its saturation voltage, at
* tt, ss_cold, ff_hot and ss, 3.0 V, 85 C.
save i(vcref) v(cref) v(xsref.ncas)
dc vcref 0.2 1.5 5m
let isink = -i(vcref)
let ilast = isink[length(isink) - 1]
let ncurrent = floor(length(isink)*(1 - mean(isink ge 0.99*ilast)) + 0.5)
let follow = deriv(v(xsref.ncas))
let ncascode = floor(length(isink)*(1 - mean(follow le 0.04)) + 0.5)
let sweep = v(cref)
let const.edge = max(sweep[ncurrent], sweep[ncascode])
setplot const

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ratio = cdsover/cdsfull
let diff = 1000*abs(inj1 - inj2)
let difffull = 1000*abs(inj3 - inj2)
let margin = clamplevel - edge
echo "col_lowest_v = $&colread"
echo "col_lowest_run_v = $&colrun"
echo "x_above_vdda_v = $&xpeak"
echo "cds_overexposed_v = $&cdsover"
echo "cds_full_swing_v = $&cdsfull"
echo "overexposed_ratio = $&ratio"
echo "inject_after_over_v = $&inj1"
echo "inject_after_dark_v = $&inj2"
echo "next_read_diff_mv = $&diff"
echo "next_read_diff_full_swing_mv = $&difffull"
echo "clamp_level_v = $&clamplevel"
echo "sink_edge_v = $&edge"
echo "clamp_margin_v = $&margin"
let brightratio = cdsbright/cdsfull
let pastswing = vtop - 0.8 - brightfd
echo "bright_photocurrent_na = $&brightna"
echo "bright_fd_v = $&brightfd"
echo "bright_past_swing_v = $&pastswing"
echo "bright_col_lowest_v = $&brightcol"
echo "bright_x_above_vdda_v = $&brightx"
echo "cds_bright_v = $&cdsbright"
echo "bright_ratio = $&brightratio"
.endc
.end
