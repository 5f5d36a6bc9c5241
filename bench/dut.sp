* ==============================================================================
* dut.sp  column under test with its bench sources and loads
* ==============================================================================
* The including deck sets iph, the photocurrent, and tp_level, the tester
* source. vmbias splits out the bias source's share of the vdda current.
.include bench/models.sp
.include ip/column.sp

vmbias vdda  vdda_bias 0
xbias  vdda_bias ibias pd 0 biassrc
xpd    fd    0 photodiode iph={iph}
xtp    tp    0 testerpin level={tp_level}
xcol   vdda vddl 0 ibias vbn vcn tp fd pd bias_fast az shs shr sel rst
+      inj_sel inj_rst inj_tg cds_s cds_r column
xadcs  cds_s 0 adcload
xadcr  cds_r 0 adcload
