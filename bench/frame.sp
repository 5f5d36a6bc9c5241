frame: whole column with the sequencer, one cold frame
* ==============================================================================
* frame.sp  one frame of the column run by the sequencer
* ==============================================================================
* The sequencer runs in Icarus through d_cosim (build/rtl/sequencer, make rtl)
* and reaches the column through kit buffers on vddl. The photodiode starts
* discharged, so the reset held from logic reset must bring fd to vdda before
* the global reset release. The run starts from 0 V on every node and ramps
* vddl, then vdda, as at power-up, because the operating point of the latches
* and the co-simulated logic is not reliably found.
.option method=gear

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------
vdda    vdda     0        pwl(0 0 100n 0 250n {vdd})
vddl    vddl     0        pwl(0 0 50n {vdd_logic})
vclk    clk_s    0        pulse(0 {vdd_logic} 50n 1n 1n 49n 100n)
rclk    clk_s    clk_a    1k
cclk    clk_a    0        10f
vrstn   rstn_s   0        pwl(0 0 300n 0 301n {vdd_logic})
rrstn   rstn_s   rstn_a   1k
crstn   rstn_a   0        10f
vstart  start_s  0        pwl(0 0 510n 0 511n {vdd_logic} 610n {vdd_logic} 611n 0)
rstart  start_s  start_a  1k
cstart  start_a  0        10f
* frame mode, tester ready ignored
vtest   test_s   0        0
rtest   test_s   test_a   1k
ctest   test_a   0        10f
vready  ready_s  0        0
rready  ready_s  ready_a  1k
cready  ready_a  0        10f

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* din = {ready, test, start, rst_n, clk}, dout bits 14..0 listed MSB first
.model abr  adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
.model seq  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
.model dbr  dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n
aadc    [clk_a rstn_a start_a test_a ready_a]  [d_clk d_rstn d_start d_test d_ready]  abr
aseq    [d_ready d_test d_start d_rstn d_clk]
+       [d_strobe d_lvl2 d_lvl1 d_lvl0 d_done d_tg d_irst d_isel d_rst d_sel d_shr d_shs d_az d_fast d_pd]  seq
adac    [d_pd d_fast d_az d_shs d_shr d_sel d_rst d_isel d_irst d_tg d_done d_lvl0 d_lvl1 d_lvl2 d_strobe]
+       [l_pd l_fast l_az l_shs l_shr l_sel l_rst l_isel l_irst l_tg done lvl0 lvl1 lvl2 strobe]  dbr

* ------------------------------------------------------------------------------
* Kit buffers on vddl
* ------------------------------------------------------------------------------
xbpd    pd         l_pd    vddl  0  sg13g2_buf_1
xbfast  bias_fast  l_fast  vddl  0  sg13g2_buf_1
xbaz    az         l_az    vddl  0  sg13g2_buf_1
xbshs   shs        l_shs   vddl  0  sg13g2_buf_1
xbshr   shr        l_shr   vddl  0  sg13g2_buf_1
xbsel   sel        l_sel   vddl  0  sg13g2_buf_1
xbrst   rst        l_rst   vddl  0  sg13g2_buf_1
xbisel  inj_sel    l_isel  vddl  0  sg13g2_buf_1
xbirst  inj_rst    l_irst  vddl  0  sg13g2_buf_1
xbtg    inj_tg     l_tg    vddl  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column and its loads
* ------------------------------------------------------------------------------
.param iph = 2n tp_level = 2.9
.include bench/dut.sp
.ic v(fd) = 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Cycle 0 is the clock edge at 550 ns. Cold wake 10 us, integration 2 us, pixel
* read from 12.55 us, injection read from 17.55 us, power-down at 22.55 us.
.save v(fd) v(cds_s) v(cds_r) v(xcol.aout) v(xcol.col) v(xcol.x) v(xcol.xinj.gate) v(done) v(vdda)
+     v(sel) v(rst) v(az) v(shs) v(shr) v(vbn) v(vcn)
.tran 2n 23u 0 10n uic

.control
set noaskquit
run
wrdata frame_read.dat v(fd) v(xcol.col) v(xcol.aout) v(cds_s) v(cds_r) v(sel) v(rst) v(az) v(shs) v(shr)
meas tran fd_rel   find v(fd)              at=10.5u
meas tran fd_sig   find v(fd)              at=13.95u
meas tran fd_rst   find v(fd)              at=15.95u
meas tran vs_pix   find v(cds_s)          at=17.4u
meas tran vr_pix   find v(cds_r)          at=17.4u
meas tran g_sig    find v(xcol.xinj.gate)  at=18.95u
meas tran g_rst    find v(xcol.xinj.gate)  at=20.95u
meas tran vs_inj   find v(cds_s)          at=22.4u
meas tran vr_inj   find v(cds_r)          at=22.4u
meas tran t_done   when v(done)=0.5 rise=1 td=1u
let vtop    = v(vdda)[length(v(vdda))-1]

* x above vdda after the supply ramp, where the AZ switch junction would
* start to conduct
let after   = time gt 1u
let xover   = vecmax((v(xcol.x) - v(vdda))*after)
let aover   = vecmax((v(xcol.aout) - v(vdda))*after)
echo "x_above_vdda_v = $&xover"
echo "aout_above_vdda_v = $&aover"

* ------------------------------------------------------------------------------
* Shared bias lines at the select edges, aout between reads
* ------------------------------------------------------------------------------
* Select edges at cycles 120 and 170 (sel and inj_sel close) and 155 and 205
* (they open, and az closes with them). Each excursion is taken over the 1 us
* after the edge from the level 20 ns before it.
let vcnrise = 0
let vcnfall = 0
let vbnexc  = 0
foreach edge 12.55e-6 17.55e-6
  let before = $edge - 20e-9
  meas tran vcnref find v(vcn) at=$&before
  meas tran vbnref find v(vbn) at=$&before
  let after   = (time ge $edge) and (time le $edge + 1e-6)
  let vcnrise = max(vcnrise, 1000*vecmax(abs(v(vcn) - vcnref)*after))
  let vbnexc  = max(vbnexc, 1000*vecmax(abs(v(vbn) - vbnref)*after))
end
foreach edge 16.05e-6 21.05e-6
  let before = $edge - 20e-9
  meas tran vcnref find v(vcn) at=$&before
  meas tran vbnref find v(vbn) at=$&before
  let after   = (time ge $edge) and (time le $edge + 1e-6)
  let vcnfall = max(vcnfall, 1000*vecmax(abs(v(vcn) - vcnref)*after))
  let vbnexc  = max(vbnexc, 1000*vecmax(abs(v(vbn) - vbnref)*after))
end
echo "vcn_kick_mv = $&vcnrise"
echo "vcn_kick_az_mv = $&vcnfall"
echo "vbn_kick_mv = $&vbnexc"

* From 100 ns after each select opens to the next read or power-down
let idle    = ((time ge 16.15e-6) and (time le 17.5e-6)) or ((time ge 21.15e-6) and (time le 22.5e-6))
let railgap = vecmin(abs(v(vdda) - v(xcol.aout))*idle + 10*(1 - idle))
let floorgap = vecmin(v(xcol.aout)*idle + 10*(1 - idle))
let restrail = min(railgap, floorgap)
echo "aout_rest_margin_v = $&restrail"
meas tran col_rest find v(xcol.col) at=12.5u
echo "col_rest_v = $&col_rest"
let fd_low  = 1000*(vtop - fd_rel)
let cds_pix = vs_pix - vr_pix
let cds_inj = vs_inj - vr_inj
let swing   = fd_rst - fd_sig
let gain    = cds_pix/swing
let iswing  = g_rst - g_sig
let igain   = cds_inj/iswing
let cds_mv  = 1000*cds_pix
let icds_mv = 1000*cds_inj
let done_us = 1e6*t_done
echo "fd_below_vdda_at_release_mv = $&fd_low"
echo "swing_probed_v = $&swing"
echo "cds_pixel_mv = $&cds_mv"
echo "gain = $&gain"
echo "inj_swing_probed_v = $&iswing"
echo "cds_inj_mv = $&icds_mv"
echo "inj_gain = $&igain"
echo "done_us = $&done_us"
.endc
.end
