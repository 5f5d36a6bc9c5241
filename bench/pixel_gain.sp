pixel_gain: follower gain of the pixel, fd to col, on the column sink
* ==============================================================================
* pixel_gain.sp  follower gain of one pixel on the drawn sink
* ==============================================================================
.include bench/models.sp

* ------------------------------------------------------------------------------
* Supplies and row lines
* ------------------------------------------------------------------------------
* Select on and reset off, as in a read. fd sits 0.55 V below vdda, the middle
* of the signal range after the dark drop.
vdda  vdda  0 {vdd}
vsel  sel   0 {vdd}
vrst  rst_n 0 {vdd}
vfd   fd    0 dc {vdd - 0.55} ac 1

* ------------------------------------------------------------------------------
* Pixel on the column sink
* ------------------------------------------------------------------------------
* The sink runs from the bench bias source with power-down and the fast bias
* released, and makes its own vbn and vcn.
xpix  fd col sel rst_n vdda 0 pixel3t
vsnk  col colsnk 0
xsink colsnk ibias vbn vcn 0 vdda 0 vdda vdda 0 csink
xbias vdda ibias 0 0 biassrc

.control
set noaskquit
op
let col_dc  = v(col)
let sink_ua = 1e6*i(vsnk)
echo "col_v = $&col_dc"
echo "sink_ua = $&sink_ua"
ac lin 1 10k 10k
let gain_ac = mag(v(col)/v(fd))
echo "gain = $&gain_ac"
.endc
.end
