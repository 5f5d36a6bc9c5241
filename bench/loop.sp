loop: column amplifier loop gain, amplify and auto-zero phases
* ==============================================================================
* loop.sp  phase margin of the column amplifier, Tian probe
* ==============================================================================
.include bench/models.sp

.include bench/fixture.sp
.include bench/measure.sp
.include bench/replica.sp

xrep vbn vcn vdda 0 replica

.control
set noaskquit
alter @vprobe[acmag] = 1

* ------------------------------------------------------------------------------
* Auto-zero phase, unity feedback through the switch
* ------------------------------------------------------------------------------
op
let aout_az = v(aout)
ac dec 20 1k 10g
let tv = -v(aout)/v(afb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ti = tian_current(i(vprobe))
let t = tian_loop(ac1.tv, ti)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_az when tdb=0
meas ac ph_az find tph when tdb=0
let pm_az = 180 + ph_az
let dc_az = tdb[0]
let dcph_az = tph[0]
echo "loop_dc_az_db = $&dc_az"
echo "loop_dc_az_deg = $&dcph_az"
echo "unity_az_hz = $&fu_az"
set pm_az = "$&pm_az"

* ------------------------------------------------------------------------------
* Amplify phase, capacitive feedback
* ------------------------------------------------------------------------------
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
* The amplify state is held at mid-swing, 0.66 V (half the output range)
* below v_ref, where the output plate of Cf starts each read. The instrument
* puts aout there exactly, so the check is on the amplifier: x may move from
* its auto-zero level by no more than the 0.66 V step over a gain of 66.
let aout_mid = op1.v(xcore.xamp.vref) - 0.66
let shift = aout_mid - op1.aout_az
set x_az_v = "$&op1.v(x)"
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
echo "sat_margin_m1_v = $&sat_m1"
echo "sat_margin_m2_v = $&sat_m2"
echo "sat_margin_m3_v = $&sat_m3"
echo "sat_margin_m4_v = $&sat_m4"
set refuse = 0
if abs(x_shift) > 10
  echo "operating point refused: x moved $&x_shift mV to hold aout at mid-swing"
  set refuse = 1
end
if sat_min < 0
  echo "operating point refused: a device of M1 to M4 is out of saturation"
  set refuse = 1
end
ac lin 1 100 100
let gain_open = mag(v(aout)/v(x))
echo "amp_gain_100hz = $&gain_open"
ac dec 20 1k 10g
let tv = -v(aout)/v(afb)
set tvplot = $curplot
let fb = mag(v(x)/v(afb))
meas ac beta find fb at=1e6
echo "beta = $&beta"
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ti = tian_current(i(vprobe))
let t = tian_loop({$tvplot}.tv, ti)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_amp when tdb=0
meas ac ph_amp find tph when tdb=0
let pm_amp = 180 + ph_amp
let dc_amp = tdb[0]
let dcph_amp = tph[0]
echo "loop_dc_amp_db = $&dc_amp"
echo "loop_dc_amp_deg = $&dcph_amp"
echo "unity_amp_hz = $&fu_amp"
set pm_amp = "$&pm_amp"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $refuse = 0
  echo "pm_az_deg = $pm_az"
  echo "pm_amp_deg = $pm_amp"
end
.endc
.end
