* ==============================================================================
* pixelcol.sp  sixteen pixels on a column with the sink
* ==============================================================================
* Row 0 takes fd, sel0 and rst0 from the including deck. The fifteen load rows
* sit in reset, unselected.

* ------------------------------------------------------------------------------
* Pixels
* ------------------------------------------------------------------------------
xrow0  fd   col sel0 rst0 vdda 0 pixel3t
xrow1  fd1  col 0    0    vdda 0 pixel3t
xrow2  fd2  col 0    0    vdda 0 pixel3t
xrow3  fd3  col 0    0    vdda 0 pixel3t
xrow4  fd4  col 0    0    vdda 0 pixel3t
xrow5  fd5  col 0    0    vdda 0 pixel3t
xrow6  fd6  col 0    0    vdda 0 pixel3t
xrow7  fd7  col 0    0    vdda 0 pixel3t
xrow8  fd8  col 0    0    vdda 0 pixel3t
xrow9  fd9  col 0    0    vdda 0 pixel3t
xrow10 fd10 col 0    0    vdda 0 pixel3t
xrow11 fd11 col 0    0    vdda 0 pixel3t
xrow12 fd12 col 0    0    vdda 0 pixel3t
xrow13 fd13 col 0    0    vdda 0 pixel3t
xrow14 fd14 col 0    0    vdda 0 pixel3t
xrow15 fd15 col 0    0    vdda 0 pixel3t

* ------------------------------------------------------------------------------
* Sink and bias, powered up
* ------------------------------------------------------------------------------
vpd    pd_hv     0 0
vpdn   pd_hv_n   0 {vdd}
vfast  fast_hv   0 0
vfastn fast_hv_n 0 {vdd}
vpdl   pdl       0 0
xbias  vdda ibias pdl 0 biassrc
xsink  col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda 0 csink
xclamp col pd_hv pd_hv_n vbn vcn vdda 0 clamp
