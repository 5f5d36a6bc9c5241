dark_hold: fall of an unselected pixel's fd in the dark
* ==============================================================================
* dark_hold.sp  dark fall of an unselected pixel's fd
* ==============================================================================
.include bench/models.sp
.include ip/lvlshift.sp
.option method=gear

* ------------------------------------------------------------------------------
* Timing and light
* ------------------------------------------------------------------------------
* The reset opens at trel, and the fall is taken over 10 us from 0.5 us later.
* The control block runs a second pass with a small photocurrent to find fd's
* capacitance.
.param trel  = 0.5u
.param tedge = 2n
.param vl    = {vdd_logic}
.param light = 0

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}

* ------------------------------------------------------------------------------
* Row lines through level shifters, as the core drives them
* ------------------------------------------------------------------------------
vddl  vddl  0 {vdd_logic}
vsel  l_sel 0 0
vrst  l_rst 0 pwl(0 {vl} {trel} {vl} {trel+tedge} 0)
rsel  l_sel sel_l 1k
rrst  l_rst rst_l 1k
xlsel sel_l sel    sel_b  vddl vdda 0 lvlshift
xlrst rst_l rst_hv rst_n  vddl vdda 0 lvlshift
csel  sel   0     100f
crst  rst_n 0     100f

* ------------------------------------------------------------------------------
* Pixel, unselected
* ------------------------------------------------------------------------------
* vmeter carries the photodiode's current alone, so that the junction's share
* of the fall can be told from the reset device's.
xpix   fd   col sel rst_n vdda 0 pixel3t
vmeter fd   fdpd 0
xpd    fdpd 0 photodiode iph={light}

* ------------------------------------------------------------------------------
* Sink and bias, awake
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

* ------------------------------------------------------------------------------
* Column line and amplifier input
* ------------------------------------------------------------------------------
ccol   col 0 2.2p

.control
set noaskquit
save v(fd) v(vdda) i(vmeter)

* ------------------------------------------------------------------------------
* Dark pass
* ------------------------------------------------------------------------------
* Times follow trel = 0.5u above. The junction current is read while the
* reset is still closed, where fd sits at vdda and carries no displacement
* current.
tran 10n 11u
meas tran ijunc   find i(vmeter) at=0.4u
meas tran fdstart find v(fd) at=1u
meas tran fdend   find v(fd) at=11u
meas tran fdmark  find v(fd) at=2u
meas tran supply  find v(vdda) at=1u
let falldark = fdstart - fdend
let markdark = fdstart - fdmark
let lift     = fdstart - supply
set falldark = "$&falldark"
set markdark = "$&markdark"
set ijunc    = "$&ijunc"
set lift     = "$&lift"

* ------------------------------------------------------------------------------
* Lit pass for fd capacitance
* ------------------------------------------------------------------------------
* The reset device's leakage returns part of any charge over the 10 us window,
* so the capacitance is taken from 100 pA over the first 1 us alone.
alterparam light = 100p
reset
tran 10n 2u
meas tran fdstartlit find v(fd) at=1u
meas tran fdmarklit  find v(fd) at=2u
let marklit = fdstartlit - fdmarklit

* ------------------------------------------------------------------------------
* Fall, junction current, fd capacitance
* ------------------------------------------------------------------------------
let capfd   = 100p*1u/(marklit - $markdark)
let fallmv  = 1000*$falldark
let liftmv  = 1000*$lift
let junctfa = 1e15*$ijunc
let capff   = 1e15*capfd
let junctmv = 1000*$ijunc*10u/capfd

* The release leaves fd above vdda, and the rest of the fall is mostly the
* reset device conducting back to vdda.
let restmv  = fallmv - junctmv

echo "fd_fall_mv = $&fallmv"
echo "fd_lift_mv = $&liftmv"
echo "junction_fa = $&junctfa"
echo "fd_cap_ff = $&capff"
echo "junction_fall_mv = $&junctmv"
echo "other_fall_mv = $&restmv"
.endc
.end
