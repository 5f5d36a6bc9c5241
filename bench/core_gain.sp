core_gain: closed-loop gain of the drawn core, col to aout, amplify state
* ==============================================================================
* core_gain.sp  closed-loop gain of the core on its own pins
* ==============================================================================
.include bench/models.sp

* ------------------------------------------------------------------------------
* Supplies and logic levels
* ------------------------------------------------------------------------------
* Amplify state: az low, the Cs sample switch closed so that aout carries
* its sampling load.
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
vpd   l_pd    0 0
vfast l_fast  0 0
vaz   l_az    0 0
vshs  l_shs   0 {vdd_logic}
vshr  l_shr   0 0
vsel  l_sel   0 0
vrst  l_rst   0 0
visel l_isel  0 0
virst l_irst  0 0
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
* Bias, as the sink makes it
* ------------------------------------------------------------------------------
* 10 uA into ten 1u/8u diode units gives 1 uA a unit, and the 25 kohm rppd
* lifts vcn 0.25 V above vbn, as in ip/csink.sp.
xbias vdda vcn 0 0 biassrc ibias_value=10u
xrcas vcn vbn 0 rppd w=0.5u l=48u
xdio  vbn vbn 0 0 sg13_hv_nmos w=10u l=8u ng=10

* ------------------------------------------------------------------------------
* Core, feedback joined on its pins
* ------------------------------------------------------------------------------
* The inductor holds x at the auto-zero level for the operating point, since
* the open AZ switch leaves x without one, and is open at 10 kHz.
vcol  src  0   dc 1.8 ac 1
rcol  src  col 1k
xcore col vbn vcn aout aout x cds_s cds_r
+ sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n
+ pd_hv pd_hv_n fast_hv fast_hv_n
+ pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg
+ vdda vddl 0 core
ldc   aout x   1e9
xadcs cds_s 0 adcload
xadcr cds_r 0 adcload

.control
set noaskquit
op
ac lin 1 10k 10k
let gain_ac = mag(v(aout)/v(col))
echo "gain = $&gain_ac"
.endc
.end
