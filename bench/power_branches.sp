power_branches: supply current of each branch over one read
* ==============================================================================
* power_branches.sp  column supply current split by branch
* ==============================================================================
* Each branch is read at its device on vss, through which all of its current
* returns, so the schematic must be simulated (--schematic): the extracted
* core has no device names. The rest is charge, mostly what the read moves on
* the sample capacitors, which start at aout in auto-zero as in the power
* bench. M1 against M4 gives the amplifier's share of it.
.option method=gear

* ------------------------------------------------------------------------------
* Timing and drive, as the power bench
* ------------------------------------------------------------------------------
.param tpix  = 0.3u
.param tpd   = {tpix + 5u}
.param tedge = 2n
.param vl    = {vdd_logic}

vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}

vlpd   l_pd   0 0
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

.param iph = 0 tp_level = 3.0
.include bench/dut.sp

.ic v(fd) = {vdd - 0.4}

.control
set noaskquit
save v(vdda) i(vdda) i(vmbias)
+ @n.xcol.xsink.xsink.nsg13_hv_nmos[ids]
+ @n.xcol.xsink.xmul.nsg13_hv_nmos[ids]  @n.xcol.xsink.xdio.nsg13_hv_nmos[ids]
+ @n.xcol.xclamp.xrsnk.nsg13_hv_nmos[ids] @n.xcol.xclamp.xmrs.nsg13_hv_nmos[ids]
+ @n.xcol.xclamp.xdts.nsg13_hv_nmos[ids]
+ @n.xcol.xcore.xamp.xm4.nsg13_hv_nmos[ids]  @n.xcol.xcore.xamp.xmra.nsg13_hv_nmos[ids]
+ @n.xcol.xcore.xamp.xmrb.nsg13_hv_nmos[ids] @n.xcol.xcore.xamp.xm1.nsg13_hv_pmos[ids]
let tpix = 0.3u
let tpd  = tpix + 5u
tran 1n $&tpd 0 20n

* ------------------------------------------------------------------------------
* Averages over the read
* ------------------------------------------------------------------------------
meas tran i_total    avg i(vdda)   from=$&tpix to=$&tpd
meas tran i_bias_src avg i(vmbias) from=$&tpix to=$&tpd
meas tran i_sink     avg @n.xcol.xsink.xsink.nsg13_hv_nmos[ids]  from=$&tpix to=$&tpd
meas tran i_mul      avg @n.xcol.xsink.xmul.nsg13_hv_nmos[ids]   from=$&tpix to=$&tpd
meas tran i_dio      avg @n.xcol.xsink.xdio.nsg13_hv_nmos[ids]   from=$&tpix to=$&tpd
meas tran i_replica  avg @n.xcol.xclamp.xrsnk.nsg13_hv_nmos[ids] from=$&tpix to=$&tpd
meas tran i_rclamp   avg @n.xcol.xclamp.xmrs.nsg13_hv_nmos[ids]  from=$&tpix to=$&tpd
meas tran i_detector avg @n.xcol.xclamp.xdts.nsg13_hv_nmos[ids]  from=$&tpix to=$&tpd
meas tran i_stage    avg @n.xcol.xcore.xamp.xm4.nsg13_hv_nmos[ids]  from=$&tpix to=$&tpd
meas tran i_vref     avg @n.xcol.xcore.xamp.xmra.nsg13_hv_nmos[ids] from=$&tpix to=$&tpd
meas tran i_cascode  avg @n.xcol.xcore.xamp.xmrb.nsg13_hv_nmos[ids] from=$&tpix to=$&tpd
meas tran i_input    avg @n.xcol.xcore.xamp.xm1.nsg13_hv_pmos[ids]  from=$&tpix to=$&tpd

* ------------------------------------------------------------------------------
* Branches, uA
* ------------------------------------------------------------------------------
* The bias chain is the bench's 1 uA reference, its copy through the PMOS
* diode and the x10 mirror into the reference diode.
let vsup        = v(vdda)[0]
let sink_ua     = 1e6*i_sink
let bias_ua     = 1e6*(i_bias_src + i_mul + i_dio)
let clamp_ua    = 1e6*(i_replica + i_rclamp + i_detector)
let stage_ua    = 1e6*i_stage
let vref_ua     = 1e6*i_vref
let cascode_ua  = 1e6*i_cascode
let branches_ua = sink_ua + bias_ua + clamp_ua + stage_ua + vref_ua + cascode_ua
let total_ua    = -1e6*i_total
let other_ua    = total_ua - branches_ua
let output_ua   = 1e6*i_input - stage_ua
let active_uw   = vsup*total_ua
let branches_uw = vsup*branches_ua

echo "sink_ua = $&sink_ua"
echo "bias_chain_ua = $&bias_ua"
echo "clamp_ua = $&clamp_ua"
echo "stage_ua = $&stage_ua"
echo "vref_ua = $&vref_ua"
echo "cascode_bias_ua = $&cascode_ua"
echo "other_ua = $&other_ua"
echo "amp_output_charge_ua = $&output_ua"
echo "branches_ua = $&branches_ua"
echo "total_ua = $&total_ua"
echo "branches_uw = $&branches_uw"
echo "active_uw = $&active_uw"
.endc
.end
