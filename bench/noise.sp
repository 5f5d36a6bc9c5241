noise: readout-chain noise at the source-follower gate
* ==============================================================================
* noise.sp  read noise referred to the SF gate, CDS applied
* ==============================================================================
* The .noise spectrum at aout is passed through the sampling network (the
* .ac transfer from aout to cds_s on the same frequency points), weighted by
* the CDS transfer 4 sin^2(pi f Tcds) with Tcds = 2 us, integrated, added to
* the sampled kT/C of Cs and Cr, and referred to the SF gate by the gain found
* here. ngspice has no periodic noise analysis, so this is an estimate from
* .noise. The weight is sampled at ten points a period up to 101 MHz and taken
* at its mean of 2 above. The closed gate's own noise stays out, because kT/C
* already stands for it.
.include bench/models.sp
.include bench/fixture.sp
.include bench/measure.sp
.include bench/replica.sp
.option sparse

xrep vbn vcn vdda 0 replica

* ------------------------------------------------------------------------------
* kT/C check circuit
* ------------------------------------------------------------------------------
vkc  kc_in 0 dc 0 ac 0
rkc  kc_in kc  10k
ckc  kc    0   1p

.control
set noaskquit
let path = 0
define passed(noise, transfer) noise^2*mag(transfer)^2
set tcds = 2e-6

* ------------------------------------------------------------------------------
* Auto-zero level, then the amplify state
* ------------------------------------------------------------------------------
* The amplify state is held at mid-swing, 0.66 V (half the output range)
* below v_ref, where the output plate of Cf starts each read.
* The instrument puts aout there exactly, so the check is on the amplifier:
* x may move from its auto-zero level by no more than the 0.66 V step over a
* gain of 66, or a device of the stage has left saturation.
op
let aout_az = v(aout)
let aout_mid = v(xcore.xamp.vref) - 0.66
let shift = aout_mid - aout_az
set x_az_v = "$&v(x)"
alter vaz dc = 0
alter vamp dc = $&shift
op
let x_shift = 1000*(v(x) - $x_az_v)
let sat_m1 = v(vdda) - v(xcore.xamp.p1) - abs(@n.xrep.xamp.xm1.nsg13_hv_pmos[vdss])
let sat_m2 = v(xcore.xamp.p1) - v(aout) - abs(@n.xrep.xamp.xm2.nsg13_hv_pmos[vdss])
let sat_m3 = v(aout) - v(xcore.xamp.n1) - @n.xrep.xamp.xm3.nsg13_hv_nmos[vdss]
let sat_m4 = v(xcore.xamp.n1) - @n.xrep.xamp.xm4.nsg13_hv_nmos[vdss]
let sat_min = min(min(sat_m1, sat_m2), min(sat_m3, sat_m4))
echo "x_shift_mv = $&x_shift"
echo "sat_margin_min_v = $&sat_min"
set refuse = 0
if abs(x_shift) > 10
  echo "operating point refused: x moved $&x_shift mV to hold aout at mid-swing"
  set refuse = 1
end
if sat_min < 0
  echo "operating point refused: a device of M1 to M4 is out of saturation"
  set refuse = 1
end
let tk    = v(tcelsius) + 273.15
let ktc   = 2*1.380649e-23*tk/1e-12
let gm1   = @n.xrep.xamp.xm1.nsg13_hv_pmos[gm]
let gm4   = @n.xrep.xamp.xm4.nsg13_hv_nmos[gm]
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
* Amplifier noise at its input, from the replica
* ------------------------------------------------------------------------------
* The replica is in unity feedback, so below its 50 MHz bandwidth each device
* contributes at its output what it contributes at x.
noise v(xrep.aout) vfd dec 10 1e3 1e6 1
setplot previous
let amp_th = onoise_n.xrep.xamp.xm1.nsg13_hv_pmos_idid^2 + onoise_n.xrep.xamp.xm4.nsg13_hv_nmos_idid^2
let amp_fl = onoise_n.xrep.xamp.xm1.nsg13_hv_pmos_flicker^2 + onoise_n.xrep.xamp.xm4.nsg13_hv_nmos_flicker^2
let th_x = sqrt(amp_th[length(amp_th)-1])*1e9
let fl_x = sqrt(amp_fl[0])*1e9
echo "thermal_x_sim_nv = $&th_x"
echo "flicker_x_1khz_nv = $&fl_x"

* ------------------------------------------------------------------------------
* Feedback factor
* ------------------------------------------------------------------------------
alter @vprobe[acmag] = 1
ac lin 1 1e6 1e6
let beta = mag(v(x)/v(afb))
echo "beta = $&beta"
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
* the tester source through the closed injection gate. Each band runs .ac and
* .noise on the same points, so the sampling transfer and the aout spectrum
* line up point by point.
let const.path = 0
while const.path < 2
  if const.path = 0
    set src = vfd
    set gin = fd
    set gname = gain_fd_cds_s
    set vname = vn_sfg_uv
    alter @vfd[acmag] = 1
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
  ac lin 1 1e5 1e5
  let gain = mag(v(cds_s)/v($gin))
  echo "$gname = $&gain"
  set gain_path = "$&gain"

  ac dec 50 1 1e6
  set hplot = $curplot
  noise v(aout) $src dec 50 1 1e6 1
  setplot previous
  let sampled = passed(onoise_spectrum, {$hplot}.v(cds_s)/{$hplot}.v(aout))
  if const.path = 0
    wrdata noise_band1.dat sampled
  end
  let part = integ(sampled*cds_weight(frequency, $tcds))
  let plo  = part[length(part)-1]
  set low_v2 = "$&plo"
  * The pixel is extracted flat from its layout, so its devices have no
  * schematic names; the SF's 1/f comes from the model's fit of the spectrum.

  ac lin 2000 1e6 101e6
  set hplot = $curplot
  noise v(aout) $src lin 2000 1e6 101e6 1
  setplot previous
  let sampled = passed(onoise_spectrum, {$hplot}.v(cds_s)/{$hplot}.v(aout))
  if const.path = 0
    wrdata noise_band2.dat sampled
  end
  let part = integ(sampled*cds_weight(frequency, $tcds))
  let pmid = part[length(part)-1]
  set mid_v2 = "$&pmid"

  ac dec 50 101e6 100e9
  set hplot = $curplot
  noise v(aout) $src dec 50 101e6 100e9 1
  setplot previous
  let sampled = passed(onoise_spectrum, {$hplot}.v(cds_s)/{$hplot}.v(aout))
  if const.path = 0
    wrdata noise_band3.dat sampled
  end
  let part = integ(2*sampled)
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
