offset: column offset at the CDS output, zero swing
* ==============================================================================
* offset.sp  CDS output of a read at zero SF gate swing
* ==============================================================================
.include bench/reads.sp
.param tpix = 0.3u
.param rst_hold = 1
.option method=gear

* ------------------------------------------------------------------------------
* Column, its supplies and loads
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
.param iph = 0 tp_level = 3.0
.include bench/dut.sp

.control
set noaskquit

* ------------------------------------------------------------------------------
* Read with the reset held closed
* ------------------------------------------------------------------------------
tran 2n 5.3u
meas tran fds find v(fd) at=1.7u
meas tran fdr find v(fd) at=3.7u
meas tran vs  find v(cds_s) at=5.2u
meas tran vr  find v(cds_r) at=5.2u

* ------------------------------------------------------------------------------
* Offset and probed swing
* ------------------------------------------------------------------------------
* The reset holds fd at vdda through both samples, so the swing is zero and
* the CDS output is the column's own offset. The charge that row select leaves
* on a floating fd belongs to the pixel, and the transfer bench sees it.
let offset = 1000*(vs - vr)
let swing  = 1000*(fdr - fds)
echo "cds_offset_mv = $&offset"
echo "swing_dark_mv = $&swing"
.endc
.end
