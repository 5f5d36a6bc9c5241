frames: six frames of the column run by the sequencer, each after the last
* ==============================================================================
* frames.sp  pixel reads of six frames in a row under the sequencer
* ==============================================================================
* As bench/frame.sp, the sequencer runs in Icarus through d_cosim and drives
* the column through kit buffers, and the run starts from 0 V on every node.
* The first frame follows the logic reset and reads a dark pixel. Each of the
* five later frames starts gap after done of the frame before, and its
* photocurrent steps the swing at the SF gate from the dark level to 0.8 V.
* The pixel is lit only from the global reset release to the select.
*
* The clock runs in one burst a frame and stands low between bursts, where the
* sequencer idles in power-down and its outputs do not move, so a long gap
* costs few time points. With gap = 100 ns the bursts join into one clock and
* each start comes one cycle after done, the shortest spacing that the
* sequencer takes. The clock is a sawtooth, because the sequencer acts on its
* rising edge alone and two pulse corners a cycle in place of four save about
* a sixth of the run time. The corners also bound the time step within a
* burst, so the 10 us maximum step only lets the gaps go quickly.
.option method=gear
.param gap  = 100n
.param imax = 5.0n

* ------------------------------------------------------------------------------
* Frame times
* ------------------------------------------------------------------------------
* The start edge of the first frame is at 550 ns and its cold wake takes
* 100 cycles, so it is done at 22.55 us. A later frame takes 130 cycles from
* its start edge to done.
.param s1 = {22.55u + gap}
.param s2 = {s1 + 13u + gap}
.param s3 = {s2 + 13u + gap}
.param s4 = {s3 + 13u + gap}
.param s5 = {s4 + 13u + gap}
.param tstop = {s5 + 13.2u}

* ------------------------------------------------------------------------------
* Supplies and bench inputs
* ------------------------------------------------------------------------------
vdda    vdda     0        pwl(0 0 100n 0 250n {vdd})
vddl    vddl     0        pwl(0 0 50n {vdd_logic})

* clock bursts in series, rising edges at the start edge of each frame and
* every 100 ns up to done, the last burst one cycle longer
vclk0   clk0     0        pulse(0 {vdd_logic} 50n  1n 98.9n 0.1n 100n 226)
vclk1   clk1     clk0     pulse(0 {vdd_logic} {s1} 1n 98.9n 0.1n 100n 131)
vclk2   clk2     clk1     pulse(0 {vdd_logic} {s2} 1n 98.9n 0.1n 100n 131)
vclk3   clk3     clk2     pulse(0 {vdd_logic} {s3} 1n 98.9n 0.1n 100n 131)
vclk4   clk4     clk3     pulse(0 {vdd_logic} {s4} 1n 98.9n 0.1n 100n 131)
vclk5   clk_s    clk4     pulse(0 {vdd_logic} {s5} 1n 98.9n 0.1n 100n 132)
rclk    clk_s    clk_a    1k
cclk    clk_a    0        10f
vrstn   rstn_s   0        pwl(0 0 300n 0 301n {vdd_logic})
rrstn   rstn_s   rstn_a   1k
crstn   rstn_a   0        10f

* start high for one cycle around each start edge
vst0    st0      0        pulse(0 {vdd_logic} 510n     1n 1n 99n 1 1)
vst1    st1      st0      pulse(0 {vdd_logic} {s1-40n} 1n 1n 99n 1 1)
vst2    st2      st1      pulse(0 {vdd_logic} {s2-40n} 1n 1n 99n 1 1)
vst3    st3      st2      pulse(0 {vdd_logic} {s3-40n} 1n 1n 99n 1 1)
vst4    st4      st3      pulse(0 {vdd_logic} {s4-40n} 1n 1n 99n 1 1)
vst5    start_s  st4      pulse(0 {vdd_logic} {s5-40n} 1n 1n 99n 1 1)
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
* Column, its loads and the light
* ------------------------------------------------------------------------------
* Frame k is lit with (k - 1)/4 of imax from 20 ns after its global reset
* release (start edge + 1 us) to its select (start edge + 3 us).
.param iph = 0 tp_level = 2.9
.include bench/dut.sp
.ic v(fd) = 0
ilit2   fd  0  pulse(0 {imax/4}   {s2+1.02u} 10n 10n 1.97u 1 1)
ilit3   fd  0  pulse(0 {imax/2}   {s3+1.02u} 10n 10n 1.97u 1 1)
ilit4   fd  0  pulse(0 {imax*3/4} {s4+1.02u} 10n 10n 1.97u 1 1)
ilit5   fd  0  pulse(0 {imax}     {s5+1.02u} 10n 10n 1.97u 1 1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.csparam s1 = {s1}
.csparam gap = {gap}
.csparam tstop = {tstop}
.save v(fd) v(cds_s) v(cds_r) v(done)

.control
set noaskquit
tran 2n $&tstop 0 10u uic

* The pixel read starts 12.55 us into the first frame and 3 us after the
* start edge of a later one. The samples are taken 1.4 and 3.4 us into the
* read and held until 5 us.
let k = 0
while k < 6
  if k = 0
    let tread = 12.55e-6
  else
    let tread = s1 + (k - 1)*(13e-6 + gap) + 3e-6
  end
  let tsig  = tread + 1.4e-6
  let trst  = tread + 3.4e-6
  let thold = tread + 4.9e-6
  meas tran fdsig find v(fd)    at=$&tsig
  meas tran fdrst find v(fd)    at=$&trst
  meas tran vs    find v(cds_s) at=$&thold
  meas tran vr    find v(cds_r) at=$&thold
  let swing = fdrst - fdsig
  let cds   = vs - vr
  echo "point $&swing $&cds"
  let k = k + 1
end
meas tran t_done when v(done)=0.6 rise=6
let done_us = 1e6*t_done
echo "done_us = $&done_us"
.endc
.end
