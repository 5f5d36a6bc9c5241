* ==============================================================================
* array_rest.sp  the other columns of the array on the shared bias lines
* ==============================================================================
* Included by bench/offset.sp, which sets group, the columns a group stands
* for, after bench/dut.sp, whose column xcol gives the power-down and
* fast-bias lines that the groups share.
* The other columns' bias chains and sinks in eight groups of sixteen, each
* with its bench current. A group is one instance and takes one draw of
* mismatch, so fewer groups would overstate the shared lines' spread: a DC
* run at tt gave vbn 0.75 mV sigma with eight groups and 1.40 mV with one.
* Every column selects the same row at once, so their column lines follow
* the one under test, and the shared lines take every column's kick at the
* select edge, as in the array.
ecrest colrest 0 xcol.col 0 1
xbrest1 vdda ibrest1 pd 0 biassrc ibias_value={group*1u}
xbrest2 vdda ibrest2 pd 0 biassrc ibias_value={group*1u}
xbrest3 vdda ibrest3 pd 0 biassrc ibias_value={group*1u}
xbrest4 vdda ibrest4 pd 0 biassrc ibias_value={group*1u}
xbrest5 vdda ibrest5 pd 0 biassrc ibias_value={group*1u}
xbrest6 vdda ibrest6 pd 0 biassrc ibias_value={group*1u}
xbrest7 vdda ibrest7 pd 0 biassrc ibias_value={group*1u}
xbrest8 vdda ibrest8 pd 0 biassrc ibias_value={group*1u}
xrest1  colrest ibrest1 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest2  colrest ibrest2 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest3  colrest ibrest3 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest4  colrest ibrest4 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest5  colrest ibrest5 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest6  colrest ibrest6 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest7  colrest ibrest7 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
xrest8  colrest ibrest8 vbn vcn xcol.pd_hv xcol.pd_hv_n xcol.fast_hv xcol.fast_hv_n vdda 0 csink ncol={group}
