sequence bench: sequencer in d_cosim through kit buffers and level shifters
* ==============================================================================
* sequence.sp  one cold frame, buffers and level shifters
* ==============================================================================
* The sequencer image comes from make rtl. Edges are taken at vdd/2 on the hv
* outputs.

.include ip/lvlshift.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda    vdda     0        {vdd}
vddl    vddl     0        {vdd_logic}

* ------------------------------------------------------------------------------
* Bench inputs
* ------------------------------------------------------------------------------
* clock 10 MHz, rising at 50 ns + k 100 ns
vclk    clk_s    0        pulse(0 {vdd_logic} 50n 1n 1n 49n 100n)
rclk    clk_s    clk_a    1k
cclk    clk_a    0        10f
* logic reset, released at 300 ns
vrstn   rstn_s   0        pwl(0 0 300n 0 301n {vdd_logic})
rrstn   rstn_s   rstn_a   1k
crstn   rstn_a   0        10f
* start, seen by the edge at 550 ns (cycle 0)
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
* Sequencer in Icarus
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
xbpd    b_pd     l_pd     vddl  0  sg13g2_buf_1
xbfast  b_fast   l_fast   vddl  0  sg13g2_buf_1
xbaz    b_az     l_az     vddl  0  sg13g2_buf_1
xbshs   b_shs    l_shs    vddl  0  sg13g2_buf_1
xbshr   b_shr    l_shr    vddl  0  sg13g2_buf_1
xbsel   b_sel    l_sel    vddl  0  sg13g2_buf_1
xbrst   b_rst    l_rst    vddl  0  sg13g2_buf_1
xbisel  b_isel   l_isel   vddl  0  sg13g2_buf_1
xbirst  b_irst   l_irst   vddl  0  sg13g2_buf_1
xbtg    b_tg     l_tg     vddl  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Level shifters to vdda
* ------------------------------------------------------------------------------
xlpd    b_pd     pd_hv       pd_hv_n       vddl  vdda  0  lvlshift_set
xlfast  b_fast   fast_hv     fast_hv_n     vddl  vdda  0  lvlshift
xlaz    b_az     az_hv       az_hv_n       vddl  vdda  0  lvlshift
xlshs   b_shs    shs_hv      shs_hv_n      vddl  vdda  0  lvlshift
xlshr   b_shr    shr_hv      shr_hv_n      vddl  vdda  0  lvlshift
xlsel   b_sel    sel_hv      sel_hv_n      vddl  vdda  0  lvlshift
xlrst   b_rst    rst_hv      rst_hv_n      vddl  vdda  0  lvlshift
xlisel  b_isel   inj_sel_hv  inj_sel_hv_n  vddl  vdda  0  lvlshift
xlirst  b_irst   inj_rst_hv  inj_rst_hv_n  vddl  vdda  0  lvlshift
xltg    b_tg     inj_tg_hv   inj_tg_hv_n   vddl  vdda  0  lvlshift

* ------------------------------------------------------------------------------
* Gate loads, 20 fF
* ------------------------------------------------------------------------------
cpd     pd_hv         0  20f
cpdn    pd_hv_n       0  20f
cfast   fast_hv       0  20f
cfastn  fast_hv_n     0  20f
caz     az_hv         0  20f
cazn    az_hv_n       0  20f
cshs    shs_hv        0  20f
cshsn   shs_hv_n      0  20f
cshr    shr_hv        0  20f
cshrn   shr_hv_n      0  20f
csel    sel_hv        0  20f
cseln   sel_hv_n      0  20f
crst    rst_hv        0  20f
crstn_  rst_hv_n      0  20f
cisel   inj_sel_hv    0  20f
ciseln  inj_sel_hv_n  0  20f
cirst   inj_rst_hv    0  20f
cirstn  inj_rst_hv_n  0  20f
ctg     inj_tg_hv     0  20f
ctgn    inj_tg_hv_n   0  20f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* cold frame: cycle 0 at 550 ns, frame ends at cycle 220 (22.55 us)
.option method=gear
.save v(vdda) v(done) v(pd_hv) v(fast_hv) v(az_hv) v(shs_hv) v(shr_hv) v(sel_hv)
+     v(rst_hv) v(inj_sel_hv) v(inj_rst_hv) v(inj_tg_hv)
.tran 1n 23.5u 0 50n

.control
run
let hv = v(vdda)[0]/2
let lo = 0.1*v(vdda)[0]
let hi = 0.9*v(vdda)[0]

* edges at the hv outputs
meas tran t_pd    when v(pd_hv)=$&hv       fall=1  td=0.3u
meas tran t_az    when v(az_hv)=$&hv       fall=1  td=12u
meas tran t_rst   when v(rst_hv)=$&hv      rise=1  td=12u
meas tran t_shr   when v(shr_hv)=$&hv      rise=1  td=12u
meas tran t_shs2  when v(shs_hv)=$&hv      fall=1  td=17u
meas tran t_tg    when v(inj_tg_hv)=$&hv   fall=1  td=17u
meas tran t_irst  when v(inj_rst_hv)=$&hv  rise=1  td=18u
meas tran t_shr2  when v(shr_hv)=$&hv      fall=1  td=12u
meas tran t_azr   when v(az_hv)=$&hv       rise=1  td=14u
meas tran t_shr3  when v(shr_hv)=$&hv      fall=1  td=20u
meas tran t_azr2  when v(az_hv)=$&hv       rise=1  td=20u
meas tran t_done  when v(done)=0.5         rise=1  td=0.3u
let t_pd_fall_ns     = 1e9 * t_pd
let t_az_fall_ns     = 1e9 * t_az
let gap_rst_shr_ns   = 1e9 * (t_shr - t_rst)
let gap_shs_tg_ns    = 1e9 * (t_tg - t_shs2)
let gap_tg_injrst_ns = 1e9 * (t_irst - t_tg)
let t_done_ns        = 1e9 * t_done
let gap_shr_az_ns    = 1e9 * (t_azr - t_shr2)
let gap_inj_ns       = 1e9 * (t_azr2 - t_shr3)
if gap_inj_ns < gap_shr_az_ns
  let gap_shr_az_ns = gap_inj_ns
end

* samples midway between clock edges
* idle, wake, precharge, integ, r7, r12, r31, r40, j0, j16, j40, power-down
compose ts  values 0.40u 5.00u 11.00u 11.50u 13.30u 13.80u 15.70u 16.60u 17.60u 19.20u 21.60u 23.00u
* pd fast az shs shr sel rst inj_sel inj_rst inj_tg
compose ex  values 1 0 1 0 0 0 1 0 0 0
+                  0 1 1 0 0 0 1 0 1 0
+                  0 0 1 1 1 0 0 0 1 0
+                  0 0 1 0 0 0 0 0 1 0
+                  0 0 1 0 0 1 0 0 1 0
+                  0 0 0 1 0 1 0 0 1 0
+                  0 0 0 0 1 1 1 0 1 0
+                  0 0 1 0 0 0 1 0 1 0
+                  0 0 1 0 0 0 1 1 0 1
+                  0 0 0 0 0 0 1 1 1 0
+                  0 0 1 0 0 0 1 0 1 0
+                  1 0 1 0 0 0 1 0 0 0
let bad_levels = 0
let bad_values = 0
let k = 0
while k < length(ts)
  let tk  = ts[k]
  let idx = floor(length(time) * (1 - mean(time ge tk)))
  let i   = 0
  foreach nd pd_hv fast_hv az_hv shs_hv shr_hv sel_hv rst_hv inj_sel_hv inj_rst_hv inj_tg_hv
    let vv = v($nd)[idx]
    let e  = ex[10*k + i]
    if (vv > lo) & (vv < hi)
      let bad_levels = bad_levels + 1
    end
    if (vv > hv) ne (e > 0.5)
      let bad_values = bad_values + 1
    end
    let i = i + 1
  end
  let k = k + 1
end

echo "t_pd_fall_ns = $&t_pd_fall_ns"
echo "t_az_fall_ns = $&t_az_fall_ns"
echo "gap_rst_shr_ns = $&gap_rst_shr_ns"
echo "gap_shs_tg_ns = $&gap_shs_tg_ns"
echo "gap_tg_injrst_ns = $&gap_tg_injrst_ns"
echo "gap_shr_az_ns = $&gap_shr_az_ns"
echo "t_done_ns = $&t_done_ns"
echo "bad_levels = $&bad_levels"
echo "bad_values = $&bad_values"
.endc

.end
