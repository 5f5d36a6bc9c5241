testmode: whole column in test mode, eight tester levels, one read each
* ==============================================================================
* testmode.sp  test-mode run of the column against a tester
* ==============================================================================
* The sequencer runs in Icarus through d_cosim (build/rtl/sequencer_n1, make
* rtl, one read a level) and reaches the column through kit buffers on vddl.
* The tester takes the place of the fixed tester pin of bench/dut.sp. As in
* bench/frame.sp, the run starts from 0 V on every node and ramps vddl, then
* vdda, because the operating point of the latches and the co-simulated logic
* is not reliably found.
.option method=gear

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------
vdda    vdda     0        pwl(0 0 100n 0 250n {vdd})
vddl    vddl     0        pwl(0 0 50n {vdd_logic})
* The clock drives its bridge without the 1k and 10 fF of the other inputs.
* Each corner of that 10 ps node cost about ten more time points an edge,
* which nearly doubled the CPU time of the 430 us run.
vclk    clk_a    0        pulse(0 {vdd_logic} 50n 1n 1n 49n 100n)
vrstn   rstn_s   0        pwl(0 0 300n 0 301n {vdd_logic})
rrstn   rstn_s   rstn_a   1k
crstn   rstn_a   0        10f
vstart  start_s  0        pwl(0 0 510n 0 511n {vdd_logic} 610n {vdd_logic} 611n 0)
rstart  start_s  start_a  1k
cstart  start_a  0        10f
vtest   test_s   0        pwl(0 0 510n 0 511n {vdd_logic})
rtest   test_s   test_a   1k
ctest   test_a   0        10f

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* din = {ready, test, start, rst_n, clk}, dout bits 14..0 listed MSB first
.model abr  adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
.model seq  d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_n1"]
.model dbr  dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n
aadc    [clk_a rstn_a start_a test_a ready]  [d_clk d_rstn d_start d_test d_ready]  abr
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
* Column, its loads and the tester
* ------------------------------------------------------------------------------
* bench/dut.sp without its fixed tester pin
.include bench/models.sp
.include ip/column.sp
.include bench/measure.sp

vmbias  vdda   vdda_bias  0
xbias   vdda_bias ibias pd 0 biassrc
xpd     fd     0 photodiode iph=2n
xtester tp     ready lvl0 lvl1 lvl2 vdda 0 tester
xcol    vdda vddl 0 ibias tp fd pd bias_fast az shs shr sel rst
+       inj_sel inj_rst inj_tg cds_s cds_r column
xadcs   cds_s  0 adcload
xadcr   cds_r  0 adcload

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Cycle 0 is the clock edge at 550 ns and the cold wake ends at 10.55 us. Each
* later level waits about 53 us for the tester, so the last read ends near
* 425 us.
.save v(strobe) v(l_pd) v(done) v(cds_s) v(cds_r) v(xcol.xinj.gate)
+     v(xtester.off) v(xtester.tgt)
.tran 50n 430u uic

.control
set noaskquit
run

let cds    = vector(8)
let swing  = vector(8)
let level  = vector(8)
let delay  = vector(8)
let error  = vector(8)
let reads  = 0

* level 0 is set at the end of the cold wake, 100 cycles after pd falls
meas tran t_pd when v(l_pd)=0.6 fall=1
let t_prev = t_pd + 10u

* Each read's strobe rises at cycle 35. The signal sample is taken at cycle 14
* and the reset sample at cycle 34, and the level changes on the edge where
* the previous read's strobe falls. A failed meas keeps its old value, so each
* edge is cleared first and a missing read prints no figure.
let k = 0
while k < 8
  let n = k + 1
  let t_strobe = -1
  let t_end    = -1
  meas tran t_strobe when v(strobe)=0.6 rise=$&n
  meas tran t_end    when v(strobe)=0.6 fall=$&n
  if (t_strobe > 0) & (t_end > t_strobe)
    let t_sig = t_strobe - 2.1u
    let t_rst = t_strobe - 0.1u
    let t_cds = t_strobe + 0.75u
    meas tran g_sig  find v(xcol.xinj.gate) at=$&t_sig
    meas tran g_rst  find v(xcol.xinj.gate) at=$&t_rst
    meas tran v_s    find v(cds_s)          at=$&t_cds
    meas tran v_r    find v(cds_r)          at=$&t_cds
    meas tran s_off  find v(xtester.off)    at=$&t_sig
    meas tran s_tgt  find v(xtester.tgt)    at=$&t_sig
    let cds[k]   = v_s - v_r
    let swing[k] = g_rst - g_sig
    let level[k] = -s_tgt
    let delay[k] = t_sig - t_prev
    let error[k] = abs(s_off - s_tgt)
    let t_prev   = t_end
    let reads    = reads + 1
  end
  let k = k + 1
end
meas tran t_done when v(done)=0.6 rise=1
let done_us = 1e6*t_done
echo "reads = $&reads"
echo "done_us = $&done_us"

* The line is taken over the levels that the tester sets, as a production
* tester sees them, so a read taken before the source has settled falls off
* it. Over the swing probed at the gate it would stay on the line.
if reads = 8
  let gain   = lsq_slope(level, cds)
  let offset = lsq_offset(level, cds)
  let dev    = 1000*vecmax(abs(cds - gain*level - offset))
  let gprobe = lsq_slope(swing, cds)
  let errmax = 1000*vecmax(error)
  let k = 0
  while k < 8
    let c = 1000*cds[k]
    let s = 1000*swing[k]
    let d = 1e6*delay[k]
    echo "cds_mv_$&k = $&c"
    echo "swing_mv_$&k = $&s"
    echo "sample_delay_us_$&k = $&d"
    let k = k + 1
  end
  echo "gain = $&gain"
  echo "gain_probed = $&gprobe"
  echo "max_dev_mv = $&dev"
  echo "source_error_mv = $&errmax"
end
.endc
.end
