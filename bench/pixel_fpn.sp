pixel_fpn: pixel fixed-pattern noise from dark reads of two pixels
* ==============================================================================
* pixel_fpn.sp  dark reads of two pixels on one column line
* ==============================================================================
.include bench/models.sp
.include ip/lvlshift.sp
.option method=gear

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Global reset release at trel, 2 us of integration, then reads of pixels a
* and b at ra and rb with the sequencer's phases: signal sample +1.4 us, reset
* closed +1.6 us, reset sample +3.4 us, select off +3.5 us.
.param trel  = 0.5u
.param ra    = 2.5u
.param rb    = 7.6u
.param tedge = 2n
.param vl    = {vdd_logic}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}

* ------------------------------------------------------------------------------
* Row lines through level shifters, as the core drives them
* ------------------------------------------------------------------------------
vddl   vddl   0 {vdd_logic}
vsela  l_sela 0 pwl(0 0 {ra} 0 {ra+tedge} {vl} {ra+3.5u} {vl} {ra+3.5u+tedge} 0)
vrsta  l_rsta 0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0 {ra+1.6u} 0 {ra+1.6u+tedge} {vl})
vselb  l_selb 0 pwl(0 0 {rb} 0 {rb+tedge} {vl} {rb+3.5u} {vl} {rb+3.5u+tedge} 0)
vrstb  l_rstb 0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0 {rb+1.6u} 0 {rb+1.6u+tedge} {vl})
rsela  l_sela sela_l 1k
rrsta  l_rsta rsta_l 1k
rselb  l_selb selb_l 1k
rrstb  l_rstb rstb_l 1k
xlsela sela_l sela    sela_b  vddl vdda 0 lvlshift
xlrsta rsta_l rsta_hv rsta_n  vddl vdda 0 lvlshift
xlselb selb_l selb    selb_b  vddl vdda 0 lvlshift
xlrstb rstb_l rstb_hv rstb_n  vddl vdda 0 lvlshift
csela  sela   0      100f
crsta  rsta_n 0      100f
cselb  selb   0      100f
crstb  rstb_n 0      100f

* ------------------------------------------------------------------------------
* Pixels with their photodiodes, dark
* ------------------------------------------------------------------------------
xpixa  fda col sela rsta_n vdda 0 pixel3t
xpixb  fdb col selb rstb_n vdda 0 pixel3t
xpda   fda 0 photodiode iph=0
xpdb   fdb 0 photodiode iph=0

* ------------------------------------------------------------------------------
* Sink, clamp and bias, awake
* ------------------------------------------------------------------------------
vpd    l_pd    0 0
vpdn   l_pdn   0 {vdd}
vfast  l_fast  0 0
vfastn l_fastn 0 {vdd}
rpd    l_pd    pd_hv     1k
rpdn   l_pdn   pd_hv_n   1k
rfast  l_fast  fast_hv   1k
rfastn l_fastn fast_hv_n 1k
vpdl   pdl     0 0
xbias  vdda ibias pdl 0 biassrc
xsink  col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink
xclamp col pd_hv pd_hv_n vbn vcn vdda 0 clamp

* ------------------------------------------------------------------------------
* Column line and amplifier input
* ------------------------------------------------------------------------------
* Cin (2 pF) with 0.2 pF for the line and the unselected rows. x sits at a
* virtual ground while the amplifier runs, so Cin is taken to ground.
ccol   col 0 2.2p

.control
set noaskquit
save v(col) v(fda) v(fdb)
tran 2n 11.05u

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------
* times follow ra = 2.5u and rb = 7.6u above
meas tran colsa find v(col) at=3.9u
meas tran colra find v(col) at=5.9u
meas tran colsb find v(col) at=9.0u
meas tran colrb find v(col) at=11.0u
meas tran fdsa  find v(fda) at=3.9u
meas tran fdra  find v(fda) at=5.9u
meas tran fdsb  find v(fdb) at=9.0u
meas tran fdrb  find v(fdb) at=11.0u

* ------------------------------------------------------------------------------
* Dark reads, follower gain, spread at the SF gate
* ------------------------------------------------------------------------------
* The sink and the line are common to both pixels, so the difference of the
* two dark reads over sqrt(2) is one pixel's own spread. The follower gain
* comes from the fd swing between each pixel's two samples, about 65 mV.
let darka  = 1000*(colra - colsa)
let darkb  = 1000*(colrb - colsb)
let swinga = 1000*(fdra - fdsa)
let swingb = 1000*(fdrb - fdsb)
let gain   = (darka + darkb)/(swinga + swingb)
let fpn    = (darka - darkb)/sqrt(2)/gain
echo "fpn_gate_mv = $&fpn"
echo "dark_a_mv = $&darka"
echo "dark_b_mv = $&darkb"
echo "swing_a_mv = $&swinga"
echo "swing_b_mv = $&swingb"
echo "gain_sf = $&gain"
.endc
.end
