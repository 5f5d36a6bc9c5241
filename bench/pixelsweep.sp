pixelsweep: pixel follower slope over the fd swing, column sink load
* ==============================================================================
* pixelsweep.sp  pixel follower slope at the top and bottom of the swing
* ==============================================================================
.include bench/models.sp

* ------------------------------------------------------------------------------
* Supply and column
* ------------------------------------------------------------------------------
* Row 0 selected with its reset open.
vdda   vdda      0 {vdd}
vfd    fd        0 {vdd}
vsel0  sel0      0 {vdd}
vrst0  rst0      0 {vdd}
.include bench/pixelcol.sp

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.dc vfd {vdd-0.8} {vdd} 10m

.control
set noaskquit
save v(fd) v(col)
run
wrdata pixelsweep.dat v(col)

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
