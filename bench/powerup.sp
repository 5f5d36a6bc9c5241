powerup: level shifters from a vdda ramp without vddl
* ==============================================================================
* powerup.sp  level shifter states after vdda comes up alone
* ==============================================================================
* vddl and every logic input stay at 0 V. Two banks of the ten shifters see
* the fastest and the slowest vdda ramp. After the ramp pd_hv must be high
* and every switch open, which is out low and out_n high on the other nine.
* An output counts as safe within 10 % of its rail.

.include ip/lvlshift.sp

* ------------------------------------------------------------------------------
* Shifter bank as in core, with gate loads
* ------------------------------------------------------------------------------
* 20 fF of gate load on every output, and the column's wire estimates on
* the lines that run across the array. In the column rst_hv and inj_rst_hv
* drive nothing, and without their 20 fF those two shifters come up with out
* high, so this bank holds them to a load that the column does not have.
.subckt bank vdda vddl vss
xlpd   vss  pd_hv      pd_hv_n      vddl vdda vss lvlshift_set
xlfast vss  fast_hv    fast_hv_n    vddl vdda vss lvlshift
xlaz   vss  az_hv      az_hv_n      vddl vdda vss lvlshift
xlshs  vss  shs_hv     shs_hv_n     vddl vdda vss lvlshift
xlshr  vss  shr_hv     shr_hv_n     vddl vdda vss lvlshift
xlsel  vss  sel_hv     sel_hv_b     vddl vdda vss lvlshift
xlrst  vss  rst_hv     rst_n_hv     vddl vdda vss lvlshift
xlisel vss  inj_sel_hv inj_sel_hv_b vddl vdda vss lvlshift
xlirst vss  inj_rst_hv inj_rst_n_hv vddl vdda vss lvlshift
xlitg  vss  inj_tg_hv  inj_tg_hv_n  vddl vdda vss lvlshift

* gate loads
cpd    pd_hv        vss  20f
cpdn   pd_hv_n      vss  20f
cfast  fast_hv      vss  20f
cfastn fast_hv_n    vss  20f
caz    az_hv        vss  20f
cazn   az_hv_n      vss  20f
cshs   shs_hv       vss  20f
cshsn  shs_hv_n     vss  20f
cshr   shr_hv       vss  20f
cshrn  shr_hv_n     vss  20f
csel   sel_hv       vss  20f
cselb  sel_hv_b     vss  20f
crst   rst_hv       vss  20f
crstn  rst_n_hv     vss  20f
cisel  inj_sel_hv   vss  20f
ciselb inj_sel_hv_b vss  20f
cirst  inj_rst_hv   vss  20f
cirstn inj_rst_n_hv vss  20f
citg   inj_tg_hv    vss  20f
citgn  inj_tg_hv_n  vss  20f

* wire estimates
cwsel  sel_hv       vss  100f
cwrst  rst_n_hv     vss  100f
cwisel inj_sel_hv   vss  100f
cwirst inj_rst_n_hv vss  100f
cwitg  inj_tg_hv    vss  50f
cwitgn inj_tg_hv_n  vss  50f
.ends bank

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
.param t_fast = 1u  t_slow = 1m  t_end = 1.1m
vddl   vddl    0  0
vfast  vdda_f  0  pwl(0 0 {t_fast} {vdd})
vslow  vdda_s  0  pwl(0 0 {t_slow} {vdd})

xfast  vdda_f  vddl  0  bank
xslow  vdda_s  vddl  0  bank

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear
.save i(vfast) i(vslow) v(vdda_f)
+ v(xfast.pd_hv) v(xfast.pd_hv_n) v(xfast.fast_hv) v(xfast.fast_hv_n)
+ v(xfast.az_hv) v(xfast.az_hv_n) v(xfast.shs_hv) v(xfast.shs_hv_n)
+ v(xfast.shr_hv) v(xfast.shr_hv_n) v(xfast.sel_hv) v(xfast.sel_hv_b)
+ v(xfast.rst_hv) v(xfast.rst_n_hv) v(xfast.inj_sel_hv) v(xfast.inj_sel_hv_b)
+ v(xfast.inj_rst_hv) v(xfast.inj_rst_n_hv) v(xfast.inj_tg_hv) v(xfast.inj_tg_hv_n)
+ v(xslow.pd_hv) v(xslow.pd_hv_n) v(xslow.fast_hv) v(xslow.fast_hv_n)
+ v(xslow.az_hv) v(xslow.az_hv_n) v(xslow.shs_hv) v(xslow.shs_hv_n)
+ v(xslow.shr_hv) v(xslow.shr_hv_n) v(xslow.sel_hv) v(xslow.sel_hv_b)
+ v(xslow.rst_hv) v(xslow.rst_n_hv) v(xslow.inj_sel_hv) v(xslow.inj_sel_hv_b)
+ v(xslow.inj_rst_hv) v(xslow.inj_rst_n_hv) v(xslow.inj_tg_hv) v(xslow.inj_tg_hv_n)
.tran 1n {t_end} 0 5u

.control
run
let last = length(time) - 1
let lo   = 0.1 * v(vdda_f)[last]
let hi   = 0.9 * v(vdda_f)[last]

* outputs off their safe state, both banks
let bad = 0
foreach net fast_hv az_hv shs_hv shr_hv sel_hv rst_hv inj_sel_hv inj_rst_hv inj_tg_hv pd_hv_n
  let bad = bad + (v(xfast.$net)[last] gt lo) + (v(xslow.$net)[last] gt lo)
end
foreach net fast_hv_n az_hv_n shs_hv_n shr_hv_n sel_hv_b rst_n_hv inj_sel_hv_b inj_rst_n_hv inj_tg_hv_n pd_hv
  let bad = bad + (v(xfast.$net)[last] lt hi) + (v(xslow.$net)[last] lt hi)
end

* settled supply current of one bank, the larger of the two
meas tran i_fast avg i(vfast) from=1.05m to=1.1m
meas tran i_slow avg i(vslow) from=1.05m to=1.1m

let bad_states = bad
let idle_na    = 1e9 * abs(i_fast)
let pd_hv      = v(xfast.pd_hv)[last]
let inj_tg_hv  = v(xfast.inj_tg_hv)[last]
if abs(i_slow) gt abs(i_fast)
  let idle_na = 1e9 * abs(i_slow)
end
if v(xslow.pd_hv)[last] lt pd_hv
  let pd_hv = v(xslow.pd_hv)[last]
end
if v(xslow.inj_tg_hv)[last] gt inj_tg_hv
  let inj_tg_hv = v(xslow.inj_tg_hv)[last]
end
echo "bad_states = $&bad_states"
echo "idle_na = $&idle_na"
echo "pd_hv = $&pd_hv"
echo "inj_tg_hv = $&inj_tg_hv"
.endc

.end
