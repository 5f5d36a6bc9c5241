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

* Gate loads on the two outputs that drive nothing. Without vddl a shifter
* whose out is bare and whose out_n carries a 100 fF row line comes up with
* out high, which closes the pixel reset or the injection row's gate reset.
* 5 fF on out held the safe state at the CI corners; a 2/2 um gate at vss
* held it at every corner and crossing of the powerup bench.
xclrst  vss rst_hv     vss vss sg13_hv_nmos w=2u l=2u       $ rst_hv's load, out low at power-up
xclirst vss inj_rst_hv vss vss sg13_hv_nmos w=2u l=2u       $ inj_rst_hv's load, as xclrst

.ends core
