csink_out: output current of the sink at col = 1.0 V and 2.0 V
* ==============================================================================
* csink_out.sp  sink current against the column level
* ==============================================================================
.include bench/models.sp
.option method=gear

* ------------------------------------------------------------------------------
* Supply and controls, awake with the bypass off
* ------------------------------------------------------------------------------
vdda   vdda    0 {vdd}
vpd    l_pd    0 0
vpdn   l_pdn   0 {vdd}
vfast  l_fast  0 0
vfastn l_fastn 0 {vdd}
rpd    l_pd    pd_hv     1k
rpdn   l_pdn   pd_hv_n   1k
rfast  l_fast  fast_hv   1k
rfastn l_fastn fast_hv_n 1k
vpdl   pdl     0 0

* ------------------------------------------------------------------------------
* Two sinks, each on its own bias source and with its own vbn and vcn
* ------------------------------------------------------------------------------
xbl    vdda ibl pdl 0 biassrc
xsl    coll ibl vbnl vcnl pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink
vcoll  coll 0 1.0
xbh    vdda ibh pdl 0 biassrc
xsh    colh ibh vbnh vcnh pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink
vcolh  colh 0 2.0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The held lines start at 0 V, as at a first power-up without the bypass, and
* settle through the filter within about 5 us. The currents are averaged
* over the last 5 us of 20 us.
.ic v(vbnl)=0 v(vbnh)=0 v(vcnl)=0 v(vcnh)=0

.control
set noaskquit
tran 20n 20u 0 200n
meas tran il avg i(vcoll) from=15u to=20u
meas tran ih avg i(vcolh) from=15u to=20u
meas tran vbn_early find v(vbnl) at=15u
meas tran vbn_end   find v(vbnl) at=20u
let iout_ua = -1e6 * il
let change_pct = 100 * abs(ih - il) / abs(il)
let vbn_drift_uv = 1e6 * abs(vbn_end - vbn_early)
echo "iout_ua = $&iout_ua"
echo "change_pct = $&change_pct"
echo "vbn_drift_uv = $&vbn_drift_uv"
.endc
.end
