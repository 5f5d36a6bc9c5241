* ==============================================================================
* core.sp  drawn core: amplifier, CDS and level shifters
* ==============================================================================
.include colamp.sp
.include cds.sp
.include lvlshift.sp

.subckt core col vbn vcn aout afb x cds_s cds_r
+ sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n
+ pd_hv pd_hv_n fast_hv fast_hv_n
+ pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg
+ vdda vddl vss

* amplifier and sampler
xamp col aout afb x vbn vcn az_hv az_hv_n pd_hv pd_hv_n vdda vss colamp
xcds aout cds_s cds_r shs_hv shs_hv_n shr_hv shr_hv_n vdda vss cds

* level shifters
xlpd   pd        pd_hv      pd_hv_n      vddl vdda vss lvlshift_set
xlfast bias_fast fast_hv    fast_hv_n    vddl vdda vss lvlshift
xlaz   az        az_hv      az_hv_n      vddl vdda vss lvlshift
xlshs  shs       shs_hv     shs_hv_n     vddl vdda vss lvlshift
xlshr  shr       shr_hv     shr_hv_n     vddl vdda vss lvlshift
xlsel  sel       sel_hv     sel_hv_b     vddl vdda vss lvlshift
xlrst  rst       rst_hv     rst_n_hv     vddl vdda vss lvlshift
xlisel inj_sel   inj_sel_hv inj_sel_hv_b vddl vdda vss lvlshift
xlirst inj_rst   inj_rst_hv inj_rst_n_hv vddl vdda vss lvlshift
xlitg  inj_tg    inj_tg_hv  inj_tg_hv_n  vddl vdda vss lvlshift

.ends core
