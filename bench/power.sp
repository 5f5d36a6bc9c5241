power: column supply power over one read, then power-down current
* ==============================================================================
* power.sp  active power and power-down current of the column
* ==============================================================================
.option method=gear

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param tpix  = 0.3u
.param tpd   = {tpix + 5u}
.param tend  = {tpd + 20u}
.param tedge = 2n
.param vl    = {vdd_logic}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}

* ------------------------------------------------------------------------------
* Logic drive
* ------------------------------------------------------------------------------
* One pixel read from tpix, az closed again as select opens, then pd asserted
* at tpd with every other input at its reset value (az and rst asserted, the
* rest released). shs and shr are closed until 0.2 us before the read, so Cs
* and Cr start at aout in auto-zero, as after the sequencer's precharge.
vlpd   l_pd   0 pwl(0 0 {tpd} 0 {tpd+tedge} {vl})
vlaz   l_az   0 pwl(0 {vl} {tpix+1u} {vl} {tpix+1u+tedge} 0 {tpix+3.5u} 0 {tpix+3.5u+tedge} {vl})
vlshs  l_shs  0 pwl(0 {vl} {tpix-0.2u} {vl} {tpix-0.2u+tedge} 0 {tpix+1.1u} 0 {tpix+1.1u+tedge} {vl} {tpix+1.4u} {vl} {tpix+1.4u+tedge} 0)
vlshr  l_shr  0 pwl(0 {vl} {tpix-0.2u} {vl} {tpix-0.2u+tedge} 0 {tpix+2.2u} 0 {tpix+2.2u+tedge} {vl} {tpix+3.4u} {vl} {tpix+3.4u+tedge} 0)
vlsel  l_sel  0 pwl(0 0 {tpix} 0 {tpix+tedge} {vl} {tpix+3.5u} {vl} {tpix+3.5u+tedge} 0)
vlrst  l_rst  0 pwl(0 0 {tpix+1.6u} 0 {tpix+1.6u+tedge} {vl})
vlfast l_fast 0 0
vlisel l_isel 0 0
vlirst l_irst 0 0
vlitg  l_itg  0 0

rlpd   l_pd   pd        1k
rlaz   l_az   az        1k
rlshs  l_shs  shs       1k
rlshr  l_shr  shr       1k
rlsel  l_sel  sel       1k
rlrst  l_rst  rst       1k
rlfast l_fast bias_fast 1k
rlisel l_isel inj_sel   1k
rlirst l_irst inj_rst   1k
rlitg  l_itg  inj_tg    1k

* ------------------------------------------------------------------------------
* Column and loads
* ------------------------------------------------------------------------------
.param iph = 0 tp_level = 3.0
.include bench/dut.sp

* mid-swing signal
.ic v(fd) = {vdd - 0.4}

.control
set noaskquit
save v(vdda) i(vdda) i(vmbias)
let tpix = 0.3u
let tpd  = tpix + 5u
let tend = tpd + 20u
tran 1n $&tend 0 20n

* ------------------------------------------------------------------------------
* Active read
* ------------------------------------------------------------------------------
let vsup = v(vdda)[0]
meas tran iread avg i(vdda) from=$&tpix to=$&tpd
let active_uw = -1e6*vsup*iread
let trest = tpix + 3.6u
meas tran irest avg i(vdda) from=$&trest to=$&tpd
let rest_uw = -1e6*vsup*irest

* ------------------------------------------------------------------------------
* Power-down, last 1 us of the hold
* ------------------------------------------------------------------------------
let t0 = tend - 1u
meas tran ihold avg i(vdda)   from=$&t0 to=$&tend
meas tran ibhold avg i(vmbias) from=$&t0 to=$&tend
let pd_na        = -1e9*ihold
let pd_bias_na   = 1e9*ibhold
let pd_column_na = pd_na - pd_bias_na

echo "active_uw = $&active_uw"
echo "rest_uw = $&rest_uw"
echo "pd_na = $&pd_na"
echo "pd_bias_na = $&pd_bias_na"
echo "pd_column_na = $&pd_column_na"

.endc
.end
