* ==============================================================================
* array_rest.sp  the other columns of the array on the shared bias lines
* ==============================================================================
* Included by bench/offset.sp after bench/dut.sp and bench/array_group.sp.
* The deck sets group, the columns a group stands for, and the row line
* sources g_sela, g_rsta, g_selb and g_rstb at vdda levels. Each group takes
* them through its own 1 kohm driver and line, and its bias current from its
* own source. The power-down and fast-bias lines are the column's.

* ------------------------------------------------------------------------------
* Bias currents
* ------------------------------------------------------------------------------
xbrest1 vdda ibrest1 pd 0 biassrc ibias_value={group*1u}
xbrest2 vdda ibrest2 pd 0 biassrc ibias_value={group*1u}
xbrest3 vdda ibrest3 pd 0 biassrc ibias_value={group*1u}
xbrest4 vdda ibrest4 pd 0 biassrc ibias_value={group*1u}

* ------------------------------------------------------------------------------
* Row drivers
* ------------------------------------------------------------------------------
.subckt rowdrive sela rsta selb rstb g_sela g_rsta g_selb g_rstb vss
rsa g_sela sela 1k
rra g_rsta rsta 1k
rsb g_selb selb 1k
rrb g_rstb rstb 1k
csa sela vss 100f
cra rsta vss 100f
csb selb vss 100f
crb rstb vss 100f
.ends rowdrive

xdrv1 sa1 ra1 sb1 rb1 g_sela g_rsta g_selb g_rstb 0 rowdrive
xdrv2 sa2 ra2 sb2 rb2 g_sela g_rsta g_selb g_rstb 0 rowdrive
xdrv3 sa3 ra3 sb3 rb3 g_sela g_rsta g_selb g_rstb 0 rowdrive
xdrv4 sa4 ra4 sb4 rb4 g_sela g_rsta g_selb g_rstb 0 rowdrive

* ------------------------------------------------------------------------------
* Groups
* ------------------------------------------------------------------------------
xrest1 ibrest1 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n sa1 ra1 sb1 rb1 vdda 0 colgroup n={group}
xrest2 ibrest2 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n sa2 ra2 sb2 rb2 vdda 0 colgroup n={group}
xrest3 ibrest3 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n sa3 ra3 sb3 rb3 vdda 0 colgroup n={group}
xrest4 ibrest4 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n sa4 ra4 sb4 rb4 vdda 0 colgroup n={group}
