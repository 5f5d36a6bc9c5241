injrow_gain: follower gain of the injection row, tp to col, on the column sink
* ==============================================================================
* injrow_gain.sp  tester pin through the closed gate to the column line
* ==============================================================================
.include bench/models.sp

* ------------------------------------------------------------------------------
* Supplies and row lines
* ------------------------------------------------------------------------------
* Select on, reset off and the transmission gate closed, as in an injection
* read. tp sits 0.6 V below vdda, the middle of the tester range.
vdda  vdda  0 {vdd}
vsel  sel   0 {vdd}
vrst  rst_n 0 {vdd}
vtg   tg    0 {vdd}
vtgn  tg_n  0 0
vtp   tp    0 dc {vdd - 0.6} ac 1

* ------------------------------------------------------------------------------
* Injection row on the column sink
* ------------------------------------------------------------------------------
* The sink runs from the bench bias source with power-down and the fast bias
* released, and makes its own vbn and vcn.
xinj  tp col sel rst_n tg tg_n vdda 0 injrow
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
let gain_ac = mag(v(col)/v(tp))
echo "gain = $&gain_ac"
.endc
.end
