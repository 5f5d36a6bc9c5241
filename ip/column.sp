* ==============================================================================
* column.sp  one readout column: pixels, injection row, sink, core
* ==============================================================================
* The listed cells pixel3t, injrow, csink, clamp and core are supplied by the
* simulator set-up, so this file includes nothing.
.subckt column vdda vddl vss ibias vbn vcn tp fd pd bias_fast az shs shr sel rst
+ inj_sel inj_rst inj_tg cds_s cds_r

* active row and fifteen load rows in reset
xrow0  fd    col sel_hv rst_n_hv vdda vss pixel3t
xrow1  fd1   col vss   vss     vdda vss pixel3t
xrow2  fd2   col vss   vss     vdda vss pixel3t
xrow3  fd3   col vss   vss     vdda vss pixel3t
xrow4  fd4   col vss   vss     vdda vss pixel3t
xrow5  fd5   col vss   vss     vdda vss pixel3t
xrow6  fd6   col vss   vss     vdda vss pixel3t
xrow7  fd7   col vss   vss     vdda vss pixel3t
xrow8  fd8   col vss   vss     vdda vss pixel3t
xrow9  fd9   col vss   vss     vdda vss pixel3t
xrow10 fd10  col vss   vss     vdda vss pixel3t
xrow11 fd11  col vss   vss     vdda vss pixel3t
xrow12 fd12  col vss   vss     vdda vss pixel3t
xrow13 fd13  col vss   vss     vdda vss pixel3t
xrow14 fd14  col vss   vss     vdda vss pixel3t
xrow15 fd15  col vss   vss     vdda vss pixel3t

* injection row, sink, clamp, core
xinj  tp col inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n vdda vss injrow
xsink col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss csink
xclamp col pd_hv pd_hv_n vbn vcn vdda vss clamp
xcore col vbn vcn aout aout x cds_s cds_r
+ sel_hv rst_n_hv inj_sel_hv inj_rst_n_hv inj_tg_hv inj_tg_hv_n
+ pd_hv pd_hv_n fast_hv fast_hv_n
+ pd bias_fast az shs shr sel rst inj_sel inj_rst inj_tg
+ vdda vddl vss core

* Estimated wire loads of the row lines, the share that crosses the other
* columns of the array. Every block of the column is drawn, and col, vbn and
* vcn carry the wiring extracted inside each block.
xwsel  sel_hv       vss cparasitic c=100f                 $ row select line across the array
xwrst  rst_n_hv     vss cparasitic c=100f                 $ row reset line across the array
xwisel inj_sel_hv   vss cparasitic c=100f                 $ injection select line
xwirst inj_rst_n_hv vss cparasitic c=100f                 $ injection reset line
xwitg  inj_tg_hv    vss cparasitic c=50f                  $ injection gate line
xwitgn inj_tg_hv_n  vss cparasitic c=50f                  $ injection gate line, complement

.ends column
