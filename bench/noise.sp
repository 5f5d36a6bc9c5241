noise: readout-chain noise at the source-follower gate
* ==============================================================================
* noise.sp  read noise referred to the SF gate, CDS applied
* ==============================================================================
* The .noise spectrum at cds_s, less the share of the closed sampling gate, is
* the aout spectrum as the sampling network passes it. It is weighted by the
* CDS transfer 4 sin^2(pi f Tcds) with Tcds = 2 us, integrated, added to the
* sampled kT/C of Cs and Cr, and referred to the SF gate by the gain found here. ngspice has no periodic noise
* analysis, so this is an estimate from .noise. The weight is sampled at ten
* points a period up to 101 MHz and taken at its mean of 2 above. Without the
* sampling network, the gate's own noise at aout (9 nV/rtHz up to about
* 600 MHz) would be counted a second time beside kT/C.
.include bench/models.sp
.include bench/fixture.sp
.include bench/measure.sp
.option sparse

* ------------------------------------------------------------------------------
* kT/C check circuit
* ------------------------------------------------------------------------------
vkc  kc_in 0 dc 0 ac 0
rkc  kc_in kc  10k
ckc  kc    0   1p

.control
set noaskquit
let path = 0
define sampled(total, gaten, gatep) total^2 - gaten^2 - gatep^2
set tcds = 2e-6

* ------------------------------------------------------------------------------
* Auto-zero level, then the amplify state
* ------------------------------------------------------------------------------
* The amplify state is held at mid-swing, 0.66 V (half the output range)
* below v_ref, where the output plate of Cf starts each read.
op
let aout_az = v(aout)
let aout_mid = v(xcore.xamp.vref) - 0.66
let shift = aout_mid - aout_az
set aout_mid_v = "$&aout_mid"
alter vaz dc = 0
alter vamp dc = $&shift
op
let az_err = 1000*(v(aout) - $aout_mid_v)
let sat_m1 = abs(@n.xcore.xamp.xm1.nsg13_hv_pmos[vds]) - abs(@n.xcore.xamp.xm1.nsg13_hv_pmos[vdss])
let sat_m2 = abs(@n.xcore.xamp.xm2.nsg13_hv_pmos[vds]) - abs(@n.xcore.xamp.xm2.nsg13_hv_pmos[vdss])
let sat_m3 = @n.xcore.xamp.xm3.nsg13_hv_nmos[vds] - @n.xcore.xamp.xm3.nsg13_hv_nmos[vdss]
let sat_m4 = @n.xcore.xamp.xm4.nsg13_hv_nmos[vds] - @n.xcore.xamp.xm4.nsg13_hv_nmos[vdss]
let sat_min = min(min(sat_m1, sat_m2), min(sat_m3, sat_m4))
echo "aout_minus_mid_mv = $&az_err"
echo "sat_margin_min_v = $&sat_min"
set refuse = 0
if abs(az_err) > 50
  echo "operating point refused: aout is $&az_err mV from the mid-swing level"
  set refuse = 1
end
if sat_min < 0
  echo "operating point refused: a device of M1 to M4 is out of saturation"
  set refuse = 1
end
let tk    = v(tcelsius) + 273.15
let ktc   = 2*1.380649e-23*tk/1e-12
let gm1   = @n.xcore.xamp.xm1.nsg13_hv_pmos[gm]
let gm4   = @n.xcore.xamp.xm4.nsg13_hv_nmos[gm]
let ratio = gm4/gm1
let vth_x = sqrt(4*1.380649e-23*tk*(2/3)/gm1*(1 + ratio))*1e9
let vl    = v(vddl)
echo "gm1_s = $&gm1"
echo "gm4_s = $&gm4"
echo "gm4_over_gm1 = $&ratio"
echo "thermal_x_formula_nv = $&vth_x"
set ktc_v2 = "$&ktc"
set vlogic = "$&vl"
set kt = "$&tk"

* ------------------------------------------------------------------------------
* Feedback factor
* ------------------------------------------------------------------------------
alter @vprobe[acmag] = 1
ac lin 1 1e6 1e6
let beta = mag(v(x)/v(afb))
echo "beta = $&beta"
set beta_amp = "$&beta"
alter @vprobe[acmag] = 0

* ------------------------------------------------------------------------------
* kT/C check, 10 kohm and 1 pF
* ------------------------------------------------------------------------------
noise v(kc) vkc dec 20 1e3 1e12
setplot previous
let part = integ(onoise_spectrum^2)
let ratio = part[length(part)-1]/(1.380649e-23*$kt/1e-12)
echo "ktc_check_ratio = $&ratio"

* ------------------------------------------------------------------------------
* CDS-weighted noise of each path
* ------------------------------------------------------------------------------
* Path 0 is the pixel, driven at fd. Path 1 is the injection row, driven from
* the tester source through the closed injection gate.
let const.path = 0
while const.path < 2
  if const.path = 0
    set src = vfd
    set gin = fd
    set gname = gain_fd_cds_s
    set vname = vn_sfg_uv
  else
    alter vsel dc = 0
    alter virst dc = 0
    alter visel dc = $vlogic
    alter vitg dc = $vlogic
    alter @vfd[acmag] = 0
    alter @v.xtp.vsrc[acmag] = 1
    op
    set src = v.xtp.vsrc
    set gin = xtp.src
    set gname = gain_tp_cds_s
    set vname = vn_inj_uv
  end
  if const.path = 0
    alter @vfd[acmag] = 1
  end
  ac lin 1 1e5 1e5
  let gain = mag(v(cds_s)/v($gin))
  echo "$gname = $&gain"
  set gain_path = "$&gain"

  noise v(cds_s) $src dec 50 1 1e6 1
  setplot previous
  let part = integ(sampled(onoise_spectrum, onoise_n.xcore.xcds.xsn.nsg13_hv_nmos, onoise_n.xcore.xcds.xsp.nsg13_hv_pmos)*cds_weight(frequency, $tcds))
  let plo  = part[length(part)-1]
  set low_v2 = "$&plo"
  if const.path = 0
    let amp_th = onoise_n.xcore.xamp.xm1.nsg13_hv_pmos_idid^2 + onoise_n.xcore.xamp.xm4.nsg13_hv_nmos_idid^2
    let amp_fl = onoise_n.xcore.xamp.xm1.nsg13_hv_pmos_flicker^2 + onoise_n.xcore.xamp.xm4.nsg13_hv_nmos_flicker^2
    let th_x = sqrt(amp_th[length(amp_th)-1])*$beta_amp*1e9
    let fl_x = sqrt(amp_fl[150])*$beta_amp*1e9
    let sf_fl = sqrt(onoise_n.xrow0.xsf.nsg13_hv_nmos_flicker[150]^2)/$gain_path*1e9
    echo "thermal_x_sim_nv = $&th_x"
    echo "flicker_x_1khz_nv = $&fl_x"
    echo "flicker_sf_1khz_nv = $&sf_fl"
  end

  noise v(cds_s) $src lin 2000 1e6 101e6 1
  setplot previous
  let part = integ(sampled(onoise_spectrum, onoise_n.xcore.xcds.xsn.nsg13_hv_nmos, onoise_n.xcore.xcds.xsp.nsg13_hv_pmos)*cds_weight(frequency, $tcds))
  let pmid = part[length(part)-1]
  set mid_v2 = "$&pmid"

  noise v(cds_s) $src dec 50 101e6 100e9 1
  setplot previous
  let part = integ(2*sampled(onoise_spectrum, onoise_n.xcore.xcds.xsn.nsg13_hv_nmos, onoise_n.xcore.xcds.xsp.nsg13_hv_pmos))
  let phi  = $mid_v2 + part[length(part)-1]
  let vn   = sqrt($low_v2 + phi + $ktc_v2)/$gain_path*1e6
  if const.path = 0
    let vnkt = sqrt($ktc_v2)/$gain_path*1e6
    let vnlo = sqrt($low_v2)/$gain_path*1e6
    let vnhi = sqrt(phi)/$gain_path*1e6
    echo "below_1mhz_sfg_uv = $&vnlo"
    echo "above_1mhz_sfg_uv = $&vnhi"
    echo "ktc_sfg_uv = $&vnkt"
  end
  if $refuse = 0
    echo "$vname = $&vn"
  end
  let const.path = const.path + 1
end
.endc
.end
