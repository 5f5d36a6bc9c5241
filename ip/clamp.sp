* ==============================================================================
* clamp.sp  column clamp for overexposed pixels
* ==============================================================================
.subckt clamp col pd_hv pd_hv_n vbn vcn vdda vss

* replica pixel on a replica sink
* The replica gate sits one IR drop below vdda, so rcl is the col level of a
* pixel whose fd lies 0.1 V under vdda. rcl is the clamp gate, and the clamp
* holds col one clamp Vgs under it, about 0.25 V under the lowest full-swing
* col at ss and 3.0 V. The clamp is on whenever the column is powered, so col
* rests at that level between reads and the sink cascode stays saturated.
xrtop vdda  vfr   vss  rppd w=0.5u l=192u                         $ 100 kohm, 0.1 V at the replica's 1 uA, poly so it holds over corners
xrsf  vfr   vfr   nrs  vss  sg13_hv_nmos w=2u  l=9.6u             $ pixel SF at 1/8 of its current, L x8 keeps its Vov
xrsel nrs   vdda  rcl  vss  sg13_hv_nmos w=6u  l=3.6u             $ pixel select at L x8, same triode drop
xrcas rcl   vcn   nrc  vss  sg13_hv_nmos w=4u  l=1u               $ 1/8 of the sink cascode
xrsnk nrc   vbn   vss  vss  sg13_hv_nmos w=1u  l=8u               $ one sink unit, 1 uA, and the only current the clamp draws

* clamp path
xcpd  ncd   pd_hv_n vdda vss sg13_hv_nmos w=8u  l=0.45u           $ pd: opens the path, leaves the clamp 1 V of drain headroom
xcl   ncd   rcl   col  vss  sg13_hv_nmos w=160u l=1u ng=16        $ weak inversion at 8 uA, so it is off 0.25 V above the clamp level

.ends clamp
