pixelsweep: pixel follower slope over the fd swing, column sink load
* ==============================================================================
* pixelsweep.sp  pixel follower slope at the top and bottom of the swing
* ==============================================================================
.include bench/models.sp

* ------------------------------------------------------------------------------
* Supplies and sink control
* ------------------------------------------------------------------------------
vdda   vdda      0 {vdd}
vpd    pd_hv     0 0
vpdn   pd_hv_n   0 {vdd}
vfast  fast_hv   0 0
vfastn fast_hv_n 0 {vdd}
vpdl   pdl       0 0

* ------------------------------------------------------------------------------
* Pixels
* ------------------------------------------------------------------------------
* Row 0 selected with its reset open, fifteen load rows in reset.
vfd    fd        0 {vdd}
xrow0  fd   col vdda vdda vdda 0 pixel3t
xrow1  fd1  col 0    0    vdda 0 pixel3t
xrow2  fd2  col 0    0    vdda 0 pixel3t
xrow3  fd3  col 0    0    vdda 0 pixel3t
xrow4  fd4  col 0    0    vdda 0 pixel3t
xrow5  fd5  col 0    0    vdda 0 pixel3t
xrow6  fd6  col 0    0    vdda 0 pixel3t
xrow7  fd7  col 0    0    vdda 0 pixel3t
xrow8  fd8  col 0    0    vdda 0 pixel3t
xrow9  fd9  col 0    0    vdda 0 pixel3t
xrow10 fd10 col 0    0    vdda 0 pixel3t
xrow11 fd11 col 0    0    vdda 0 pixel3t
xrow12 fd12 col 0    0    vdda 0 pixel3t
xrow13 fd13 col 0    0    vdda 0 pixel3t
xrow14 fd14 col 0    0    vdda 0 pixel3t
xrow15 fd15 col 0    0    vdda 0 pixel3t

* ------------------------------------------------------------------------------
* Sink and bias
* ------------------------------------------------------------------------------
xbias  vdda ibias pdl 0 biassrc
xsink  col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.dc vfd {vdd-0.8} {vdd} 10m

.control
set noaskquit
save v(fd) v(col)
run

* slopes over the end 20 mV of each side
let vfd  = v(fd)
let vcol = v(col)
let n    = length(vfd) - 1
let top  = (vcol[n] - vcol[n-2])/(vfd[n] - vfd[n-2])
let bot  = (vcol[2] - vcol[0])/(vfd[2] - vfd[0])
let ratio = top/bot
echo "sf_gain_top = $&top"
echo "sf_gain_bottom = $&bot"
echo "slope_ratio = $&ratio"
.endc
.end
