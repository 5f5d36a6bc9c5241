coreread: closed-loop CDS transfer of the core over the column step
* ==============================================================================
* coreread.sp  core CDS output over the column step
* ==============================================================================
* A pixel on the column line is read from fd preset below vdda, with the sink
* and the clamp on col as in the column, and each read gives the gate swing
* between the ends of shs and shr with the CDS output. The model maps the
* swing to a column step through the follower's DC sweep, so col's lag behind
* that sweep while the sink current recovers from the select edge lands in the
* core's offset, as it does in a read.
.include bench/models.sp
.include bench/reads.sp
.param tpix = 0.3u
.param tpre = 0.1u
.param fd0  = {vdd}
.csparam vddv = {vdd}
.option method=gear

* ------------------------------------------------------------------------------
* Supplies, bias and sink
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
xbias vdda ibias pd 0 biassrc
xsink col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink
xclamp col pd_hv pd_hv_n vbn vcn vdda 0 clamp

* ------------------------------------------------------------------------------
* Pixel and core
* ------------------------------------------------------------------------------
* A bench switch holds fd until tpre in place of .ic.
xpix  fd col sel_hv rst_n_hv vdda 0 pixel3t
xpd   fd 0 photodiode iph=0
vpre  pre  0 {fd0}
vgpre gpre 0 pwl(0 1 {tpre} 1 {tpre+tedge} 0)
spre  pre  fd gpre 0 preset
.model preset sw vt=0.5 vh=0 ron=1k roff=1e15
xwcol col 0 cparasitic c=250f
xcore col vbn vcn aout aout x cds_s cds_r
+ sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n
+ pd_hv pd_hv_n fast_hv fast_hv_n
+ pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg
+ vdda vddl 0 core
xadcs cds_s 0 adcload
xadcr cds_r 0 adcload

* ------------------------------------------------------------------------------
* Reads over the column step
* ------------------------------------------------------------------------------
* fd steps of 0.21 V span the 0.8 V swing.
.control
set noaskquit
let k = 0
while k < 5
  let level = vddv - 0.21*k
  alterparam fd0 = $&level
  reset
  tran 2n 5.3u
  meas tran fds find v(fd) at=1.7u
  meas tran fdr find v(fd) at=3.7u
  meas tran vs find v(cds_s) at=5.2u
  meas tran vr find v(cds_r) at=5.2u
  let swing = fdr - fds
  let cds = vs - vr
  echo "point $&swing $&cds"
  let k = k + 1
end
.endc
.end
