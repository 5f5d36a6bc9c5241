* ==============================================================================
* fixture.sp  column at mid-swing with the amplifier loop broken
* ==============================================================================
* The logic sources are named for alter. aout and afb are joined by vprobe at
* 0 V, which the loop bench uses as its Tian probe.

* ------------------------------------------------------------------------------
* Supplies and logic levels
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
vpd   l_pd    0 0
vfast l_fast  0 0
vaz   l_az    0 {vdd_logic}
vshs  l_shs   0 {vdd_logic}
vshr  l_shr   0 0
vsel  l_sel   0 {vdd_logic}
vrst  l_rst   0 0
visel l_isel  0 0
virst l_irst  0 {vdd_logic}
vitg  l_itg   0 0
rpd   l_pd   pd        1k
rfast l_fast bias_fast 1k
raz   l_az   az        1k
rshs  l_shs  shs       1k
rshr  l_shr  shr       1k
rsel  l_sel  sel       1k
rrst  l_rst  rst       1k
risel l_isel inj_sel   1k
rirst l_irst inj_rst   1k
ritg  l_itg  inj_tg    1k

* ------------------------------------------------------------------------------
* Column at mid-swing, row 0 selected
* ------------------------------------------------------------------------------
vfd   fd 0 dc {vdd - 0.4} ac 0
xbias vdda ibias pd 0 biassrc
xrow0  fd   col sel_hv rst_n_hv vdda 0 pixel3t
xrow1  fd1  col 0 0 vdda 0 pixel3t
xrow2  fd2  col 0 0 vdda 0 pixel3t
xrow3  fd3  col 0 0 vdda 0 pixel3t
xrow4  fd4  col 0 0 vdda 0 pixel3t
xrow5  fd5  col 0 0 vdda 0 pixel3t
xrow6  fd6  col 0 0 vdda 0 pixel3t
xrow7  fd7  col 0 0 vdda 0 pixel3t
xrow8  fd8  col 0 0 vdda 0 pixel3t
xrow9  fd9  col 0 0 vdda 0 pixel3t
xrow10 fd10 col 0 0 vdda 0 pixel3t
xrow11 fd11 col 0 0 vdda 0 pixel3t
xrow12 fd12 col 0 0 vdda 0 pixel3t
xrow13 fd13 col 0 0 vdda 0 pixel3t
xrow14 fd14 col 0 0 vdda 0 pixel3t
xrow15 fd15 col 0 0 vdda 0 pixel3t
xinj  tp col inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n vdda 0 injrow
xtp   tp 0 testerpin level=3.0
xsink col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink
xclamp col pd_hv pd_hv_n vbn vcn vdda 0 clamp
xcore col vbn vcn aout afb x cds_s cds_r
+ sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n
+ pd_hv pd_hv_n fast_hv fast_hv_n
+ pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg
+ vdda vddl 0 core
xadcs cds_s 0 adcload
xadcr cds_r 0 adcload
xwcol col 0 cparasitic c=250f

* ------------------------------------------------------------------------------
* Loop break and operating-point instrument
* ------------------------------------------------------------------------------
* The inductor is a DC-only path from the feedback side to x. It sets the
* amplify-phase operating point, since the open AZ switch leaves x without one,
* and it is open at every frequency that the margin depends on. vamp holds
* aout at the amplify level (x plus vamp) once the deck sets it, and stays at
* 0 V while the AZ switch is closed.
vprobe aout afb dc 0 ac 0
iprobe 0    afb dc 0 ac 0
ldc    afb  xamp 1e9
vamp   xamp x    dc 0


* ------------------------------------------------------------------------------
* Temperature readout for kT terms
* ------------------------------------------------------------------------------
btemp tcelsius 0 v = temper
rtemp tcelsius 0 1meg
