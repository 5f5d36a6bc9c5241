wake: column wake-up after 10 ms of power-down, and cold start
* ==============================================================================
* wake.sp  wake-up and cold start of the column
* ==============================================================================
.option method=gear gmin=1e-15

* ------------------------------------------------------------------------------
* Timing, warm case
* ------------------------------------------------------------------------------
* The control block sets these again for each case.
.param cold  = 0
.param tpd   = 1u
.param tpdr  = 2n
.param trel  = 10.001m
.param tfast = 0.7u
.param tramp = 1u
.param tedge = 2n
.param vl    = {vdd_logic}
.param up    = {1 - cold}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* In the cold start every source begins at 0 V, so the first operating point
* leaves every bias net at 0 V. vddl ramps ahead of vdda.
vdda  vdda 0 pwl(0 {vdd*up} 2u {vdd*up} {2u+tramp} {vdd})
vddl  vddl 0 pwl(0 {vl*up} 0.5u {vl*up} {0.5u+tramp} {vl})

* ------------------------------------------------------------------------------
* Logic drive
* ------------------------------------------------------------------------------
* az and rst stay asserted throughout. In the cold start pd, az and rst rise
* with vddl, the logic supply.
vlpd   l_pd   0 pwl(0 0 {tpd} 0 {tpd+tpdr} {vl} {trel} {vl} {trel+tedge} 0)
vlfast l_fast 0 pwl(0 0 {trel} 0 {trel+tedge} {vl} {trel+tfast} {vl} {trel+tfast+tedge} 0)
vlaz   l_az   0 pwl(0 {vl*up} 0.5u {vl*up} {0.5u+tramp} {vl})
vlrst  l_rst  0 pwl(0 {vl*up} 0.5u {vl*up} {0.5u+tramp} {vl})
vlshs  l_shs  0 0
vlshr  l_shr  0 0
vlsel  l_sel  0 0
vlisel l_isel 0 0
vlirst l_irst 0 0
vlitg  l_itg  0 0

rlpd   l_pd   pd        1k
rlfast l_fast bias_fast 1k
rlaz   l_az   az        1k
rlrst  l_rst  rst       1k
rlshs  l_shs  shs       1k
rlshr  l_shr  shr       1k
rlsel  l_sel  sel       1k
rlisel l_isel inj_sel   1k
rlirst l_irst inj_rst   1k
rlitg  l_itg  inj_tg    1k

* ------------------------------------------------------------------------------
* Column and loads
* ------------------------------------------------------------------------------
* The tester pin stays at 0 V in the cold start because it is powered last.
.param iph = 0 tp_level = {3.0*up}
.include bench/dut.sp

* ------------------------------------------------------------------------------
* Timepoint grid
* ------------------------------------------------------------------------------
* A breakpoint every 100 ns after the release keeps the slow tail from taking
* steps of several hundred ns, which would blur the band exit.
vgrid grid 0 pulse(0 1 {trel} 99n 99n 2n 200n)
rgrid grid 0 1meg

.control
set noaskquit
save v(xcol.aout) v(vbn)
let band  = 1.2m
let tpd   = 1u
let trel  = tpd + 10m
let tend  = trel + 20u
let tcrel = 10u
let tcend = tcrel + 30u

* ------------------------------------------------------------------------------
* Warm wake
* ------------------------------------------------------------------------------
* Active from the operating point, power-down at 1 us, release 10 ms later.
* The 1 us maximum step and the release corner keep the hold cheap.
alterparam cold = 0
alterparam tpd = $&tpd
alterparam tpdr = 2n
alterparam trel = $&trel
alterparam tfast = 0.7u
reset
tran 10n $&tend 0 1u
wrdata wake_warm.dat v(xcol.aout) v(vbn)

* held and final levels
let a     = v(xcol.aout)
let last  = length(a) - 1
let afin  = a[last]
let vbfin = v(vbn)[last]
let tact  = tpd - 0.1u
let thold = tpd + 1u
let t1us  = trel + 1u
meas tran vbact find v(vbn) at=$&tact
meas tran vbpd  find v(vbn) at=$&thold
meas tran vbrel find v(vbn) at=$&trel
meas tran vb1us find v(vbn) at=$&t1us

* last exit from the band
let out    = (abs(a - afin) gt band) and (time gt trel)
let i      = vecmax(out*vector(length(a)))
let e0     = abs(a[i] - afin)
let e1     = abs(a[i+1] - afin)
let tout   = time[i] + (time[i+1] - time[i])*(e0 - band)/(e0 - e1)
let settle = 1e9*(tout - trel)
let step   = 1000*(vbpd - vbact)
let droop  = 1000*(vbpd - vbrel)
let err1us = 1000*(vb1us - vbfin)
echo "settle_ns = $&settle"
echo "vbn_err_1us_mv = $&err1us"
echo "vbn_droop_mv = $&droop"
echo "vbn_pd_step_mv = $&step"

* ------------------------------------------------------------------------------
* Warm wake after 1 s
* ------------------------------------------------------------------------------
* The wake figures are stated for a power-down of at most 1 s, so vbn is also
* held for 1 s. The hold is stepped at 100 us at most.

alterparam trel = 1.000001
reset
tran 10n 1.000021 0 100u
let a     = v(xcol.aout)
let last  = length(a) - 1
let afin  = a[last]
meas tran vbpdl  find v(vbn) at=2u
meas tran vbrell find v(vbn) at=1.000001
let out    = (abs(a - afin) gt band) and (time gt 1.000001)
let i      = vecmax(out*vector(length(a)))
let e0     = abs(a[i] - afin)
let e1     = abs(a[i+1] - afin)
let tout   = time[i] + (time[i+1] - time[i])*(e0 - band)/(e0 - e1)
let settle = 1e9*(tout - 1.000001)
let droop  = 1000*(vbpdl - vbrell)
echo "settle_1s_ns = $&settle"
echo "vbn_droop_1s_mv = $&droop"

* ------------------------------------------------------------------------------
* Cold start
* ------------------------------------------------------------------------------
* vddl ramps at 0.5 us and vdda at 2 us with pd asserted. The release comes
* at 10 us, with bias_fast held 9.5 us as the sequencer does after a reset.
alterparam cold = 1
alterparam tpd = 0.5u
alterparam tpdr = 1u
alterparam trel = $&tcrel
alterparam tfast = 9.7u
reset
tran 10n $&tcend 0 0.1u

* last exit from the band
let c       = v(xcol.aout)
let cfin    = c[length(c) - 1]
let cout    = (abs(c - cfin) gt band) and (time gt tcrel)
let j       = vecmax(cout*vector(length(c)))
let f0      = abs(c[j] - cfin)
let f1      = abs(c[j+1] - cfin)
let tcout   = time[j] + (time[j+1] - time[j])*(f0 - band)/(f0 - f1)
let startup = 1e9*(tcout - tcrel)

* bypass opening
let topen   = tcrel + 9.7u
let kick    = (time gt topen) and (time lt topen + 0.1u)
let glitch  = 1000*vecmax(abs(c - cfin)*kick)
let early   = cout and (time lt topen)
let k       = vecmax(early*vector(length(c)))
let g0      = abs(c[k] - cfin)
let g1      = abs(c[k+1] - cfin)
let tin     = time[k] + (time[k+1] - time[k])*(g0 - band)/(g0 - g1)
let inband  = 1e9*(tin - tcrel)
echo "startup_ns = $&startup"
echo "startup_in_band_ns = $&inband"
echo "bypass_glitch_mv = $&glitch"
.endc
.end
