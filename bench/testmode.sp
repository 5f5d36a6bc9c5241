testmode: whole column in test mode, one tester level change and the end levels
* ==============================================================================
* testmode.sp  test-mode run of the column against a tester, one part
* ==============================================================================
* The sequencer runs in Icarus through d_cosim (build/rtl/sequencer_n1, make
* rtl, one read a level) and reaches the column through kit buffers on vddl.
* The tester takes the place of the fixed tester pin of bench/dut.sp. As in
* bench/frame.sp, the run starts from 0 V on every node and ramps vddl, then
* vdda, because the operating point of the latches and the co-simulated logic
* is not reliably found.
*
* Part p (1 to 7, set by signoff) holds the level change from p - 1 to p.
* The tester sets the end levels 0 and 7 for the first two reads, which fix
* the line, then level p - 1 and level p. Only the last change settles with
* the 10 us source, and each part is judged on its own.
.option method=gear

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------
vdda    vdda     0        pwl(0 0 100n 0 250n {vdd})
vddl    vddl     0        pwl(0 0 50n {vdd_logic})
* The clock is a sine with no breakpoints, whose rising crossing of the bridge
* threshold falls at 50.5 ns as with a 1 ns pulse edge. Each pulse corner cut
* the time step to a tenth and cost about 30 time points a cycle. The bridge
* fires at the first time point past the crossing, so every clock edge is up
* to one maximum step (10 ns) late.
vclk    clk_a    0        sin({vdd_logic/2} {vdd_logic/2} 10meg 0 0 -181.8)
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
* Tester of one part
* ------------------------------------------------------------------------------
* As the tester of bench/models.sp, with its own level for each inj_level
* code: 0 and 7 for codes 0 and 1, p - 1 for code 2 and p from code 3 on.
* The source settles through 10k and 1n (10 us) into code 3, and through 100
* ohm (100 ns) elsewhere. It starts settled at level 0.
.subckt testerpart tp ready lvl0 lvl1 lvl2 vdda vss part=1
bcode code  vss   v = (v(lvl0) > {vdd_logic/2}) + 2 * (v(lvl1) > {vdd_logic/2}) + 4 * (v(lvl2) > {vdd_logic/2})
btgt  tgt   vss   v = -0.1 * (1 + (v(code) < 0.5 ? 0 : (v(code) < 1.5 ? 7 : (v(code) < 2.5 ? {part - 1} : {part}))))
bset  tgt   off   i = (v(tgt) - v(off)) * (v(code) > 2.5 ? 1e-4 : 1e-2)
cset  off   vss   1n ic=-0.1
bsrc  src   vss   v = v(vdda) + v(off)
rs    src   tp    50
cpin  tp    vss   10p
brdy  rdy   vss   v = {vdd_logic} * (abs(v(off) - v(tgt)) < 0.5m)
rrdy  rdy   ready 1k
crdy  ready vss   10f
.ends testerpart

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
xtester tp     ready lvl0 lvl1 lvl2 vdda 0 testerpart part={part}
xcol    vdda vddl 0 ibias vbn vcn tp fd pd bias_fast az shs shr sel rst
+       inj_sel inj_rst inj_tg cds_s cds_r column
xadcs   cds_s  0 adcload
xadcr   cds_r  0 adcload

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Cycle 0 is the clock edge at 550 ns and the cold wake ends at 10.55 us. The
* three fast reads end near 29 us, and the 10 us source takes about 55 us from
* the last level change to the signal sample, so the run ends near 87 us.
.save v(strobe) v(l_pd) v(done) v(cds_s) v(cds_r) v(xcol.xinj.gate)
+     v(xtester.off) v(xtester.tgt)
.tran 50n 92u 0 10n uic

.control
set noaskquit
run

let cds    = vector(4)
let swing  = vector(4)
let level  = vector(4)
let delay  = vector(4)
let error  = vector(4)
let reads  = 0

* code 0 is set at the end of the cold wake, 100 cycles after pd falls
meas tran t_pd when v(l_pd)=0.6 fall=1
let t_prev = t_pd + 10u

* Each read's strobe rises at cycle 35. The signal sample is taken at cycle 14
* and the reset sample at cycle 34, and the level changes on the edge where
* the previous read's strobe falls. A failed meas keeps its old value, so each
* edge is cleared first and a missing read prints no figure.
let k = 0
while k < 4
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
echo "reads = $&reads"

* The line runs through the reads of the end levels, as a production tester
* sets them, so a read of level p - 1 or p taken before the source has
* settled falls off it. The gate swing probed at the injection row would
* follow the source and stay on the line.
if reads = 4
  let gain   = (cds[1] - cds[0])/(level[1] - level[0])
  let offset = cds[0] - gain*level[0]
  let dev    = 1000*abs(cds[2] - gain*level[2] - offset)
  let dev_p  = 1000*abs(cds[3] - gain*level[3] - offset)
  if dev_p > dev
    let dev = dev_p
  end
  let errmax = 1000*vecmax(error)
  let k = 0
  while k < 4
    let c = 1000*cds[k]
    let s = 1000*swing[k]
    let l = 1000*level[k]
    let d = 1e6*delay[k]
    echo "cds_mv_$&k = $&c"
    echo "swing_mv_$&k = $&s"
    echo "level_mv_$&k = $&l"
    echo "sample_delay_us_$&k = $&d"
    let k = k + 1
  end
  echo "gain = $&gain"
  echo "max_dev_mv = $&dev"
  echo "source_error_mv = $&errmax"
end
.endc
.end
