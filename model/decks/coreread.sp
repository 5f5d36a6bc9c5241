coreread: closed-loop CDS transfer of the core, column driven through the follower's resistance
* ==============================================================================
* coreread.sp  core CDS output over the column step
* ==============================================================================
* The column line is driven from a step source through rout, the pixel
* follower's output resistance, with the signal level until rst closes and
* the reset level after it, as in a pixel read. The sink and the clamp hang
* on the column as in the column, so col rests at the clamp level until the
* source joins it at select, and the sink current and the bias line vbn that
* it shares with the amplifier move as they do there. The source carries the
* sink current's drop across rout. The calling script sets colrst, the column
* at the reset level, and rout.
.include bench/models.sp
.include bench/reads.sp
.param tpix = 0.3u
.param dcol = 0
.param idrop = {8u*rout}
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
* Column source and core
* ------------------------------------------------------------------------------
* The switch stands for the select device, whose drop rout includes.
vcol  src 0 pwl(0 {colrst-dcol+idrop}
+ {tpix+1.6u} {colrst-dcol+idrop} {tpix+1.65u} {colrst+idrop})
rcol  src srcr {rout}
vgsel gsel 0 pwl(0 0 {tpix} 0 {tpix+2n} 1 {tpix+3.5u} 1 {tpix+3.5u+2n} 0)
ssel  srcr col gsel 0 select
.model select sw vt=0.5 vh=0 ron=1 roff=1e15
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
.control
set noaskquit
let k = 0
while k < 5
  let step = 0.175*k
  alterparam dcol = $&step
  reset
  tran 2n 5.3u
  meas tran vs find v(cds_s) at=5.2u
  meas tran vr find v(cds_r) at=5.2u
  let cds = vs - vr
  echo "point $&step $&cds"
  let k = k + 1
end
.endc
.end
