injrow_gate: gate level of the injection row driven from tp
* ==============================================================================
* injrow_gate.sp  tester level through the transmission gate onto the SF gate
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and row lines
* ------------------------------------------------------------------------------
* Reset holds both gates at vdda until 0.2 us, the transmission gate closes
* at 0.3 us and the gates are read 1.1 us later, at the signal sample of an
* injection read. Select is on with the column sink, so the follower loads
* the gate as in that read.
vdda  vdda  0 {vdd}
vrst  rst_n 0 pwl(0 0 0.2u 0 0.205u {vdd})
vtg   tg    0 pwl(0 0 0.3u 0 0.305u {vdd})
vtgn  tg_n  0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
vsel  sel   0 {vdd}

* ------------------------------------------------------------------------------
* Two rows, at the top and the bottom of the tester range
* ------------------------------------------------------------------------------
vtph  tph   0 {vdd - 0.2}
vtpl  tpl   0 {vdd - 1.0}
xhigh tph colh sel rst_n tg tg_n vdda 0 injrow
xlow  tpl coll sel rst_n tg tg_n vdda 0 injrow
isnkh colh 0 8u
isnkl coll 0 8u

.control
set noaskquit
tran 1n 1.45u
meas tran endh   find v(xhigh.gate) at=1.4u
meas tran endl   find v(xlow.gate)  at=1.4u
let tph_v = v(tph)[0]
let tpl_v = v(tpl)[0]
let gate_error_mv = 1000 * max(abs(endh - tph_v), abs(endl - tpl_v))
echo "gate_error_mv = $&gate_error_mv"
.endc
.end
