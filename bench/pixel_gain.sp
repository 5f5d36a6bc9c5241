pixel_gain: follower gain of the pixel, fd to col, 8 uA sink
* ==============================================================================
* pixel_gain.sp  follower gain of one pixel on an ideal sink
* ==============================================================================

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
xpix  fd col sel rst_n vdda 0 pixel3t
isink col 0 8u

.control
set noaskquit
op
let col_dc = v(col)
echo "col_v = $&col_dc"
ac lin 1 10k 10k
let gain_ac = mag(v(col)/v(fd))
echo "gain = $&gain_ac"
.endc
.end
