powerup: the column's level shifters from a vdda ramp without vddl
* ==============================================================================
* powerup.sp  switch states of the column after vdda comes up alone
* ==============================================================================
* The whole column with its row-line loads: vddl, every logic input and the
* tester pin stay at 0 V, and vdda ramps from 0 V once in 1 us and once in
* 1 ms. After the ramp pd_hv must be high and every switch open, which is out
* low and out_n high on the other nine shifters. An output counts as safe
* within 10 % of its rail.

* ------------------------------------------------------------------------------
* Supplies and logic inputs
* ------------------------------------------------------------------------------
.param tramp = 1u  t_end = 1.1m
vdda   vdda  0  pwl(0 0 {tramp} {vdd})
vddl   vddl  0  0
vpd    pd        0  0
vfast  bias_fast 0  0
vaz    az        0  0
vshs   shs       0  0
vshr   shr       0  0
vsel   sel       0  0
vrst   rst       0  0
visel  inj_sel   0  0
virst  inj_rst   0  0
vitg   inj_tg    0  0

* ------------------------------------------------------------------------------
* Column and loads
* ------------------------------------------------------------------------------
.param iph = 0 tp_level = 0
.include bench/dut.sp

.option method=gear trtol=1 itl4=200
.control
set noaskquit

* nets off their safe state, named in the column (pins) or in its core
set lows  = ( xcol.fast_hv xcol.sel_hv xcol.inj_sel_hv xcol.inj_tg_hv xcol.pd_hv_n xcol.xcore.az_hv xcol.xcore.shs_hv xcol.xcore.shr_hv xcol.xcore.rst_hv xcol.xcore.inj_rst_hv )
set highs = ( xcol.fast_hv_n xcol.rst_n_hv xcol.inj_rst_n_hv xcol.inj_tg_hv_n xcol.pd_hv xcol.xcore.az_hv_n xcol.xcore.shs_hv_n xcol.xcore.shr_hv_n xcol.xcore.sel_hv_b xcol.xcore.inj_sel_hv_b )

let bad_states = 0
let idle_na    = 0
let pd_hv      = 1e3
let rst_n_min  = 1e3
foreach ramp 1u 1m
  alterparam tramp = $ramp
  reset
  tran 10n 1.1m 0 1u
  let last = length(time) - 1
  let lo   = 0.1 * v(vdda)[last]
  let hi   = 0.9 * v(vdda)[last]
  foreach net $lows
    let bad_states = bad_states + (v($net)[last] gt lo)
  end
  foreach net $highs
    let bad_states = bad_states + (v($net)[last] lt hi)
  end
  * settled vdda current of the column, the bias source's share taken out
  meas tran i_all avg i(vdda) from=1.05m to=1.1m
  meas tran i_bias avg i(vmbias) from=1.05m to=1.1m
  let i_col = 1e9 * abs(i_all + i_bias)
  if i_col gt idle_na
    let idle_na = i_col
  end
  if v(xcol.pd_hv)[last] lt pd_hv
    let pd_hv = v(xcol.pd_hv)[last]
  end
  if v(xcol.rst_n_hv)[last] lt rst_n_min
    let rst_n_min = v(xcol.rst_n_hv)[last]
  end
  if v(xcol.inj_rst_n_hv)[last] lt rst_n_min
    let rst_n_min = v(xcol.inj_rst_n_hv)[last]
  end
end
echo "bad_states = $&bad_states"
echo "idle_na = $&idle_na"
echo "pd_hv = $&pd_hv"
echo "rst_n_min_v = $&rst_n_min"
.endc

.end
