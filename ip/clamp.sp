* ==============================================================================
* clamp.sp  column clamp for overexposed pixels
* ==============================================================================
.subckt clamp col pd_hv pd_hv_n vbn vcn vdda vss

* replica pixel on a replica sink
* rcl is the col level of a replica pixel whose fd lies just under vdda, less
* the pull of the detector below. The clamp holds col one clamp Vgs under rcl,
* about 0.2 V under the lowest full-swing col at ss and 3.0 V. The clamp is on
* whenever the column is powered, so col rests at that level between reads and
* the sink cascode stays saturated.
* xrtop is drawn as eight straight segments in series. Each is 14.76 um, not
* 15 um, so that the shorter body gives back the 14 extra heads and the string
* stays within 0.3 % of one 120 um rppd over the resistor corners.
xrtop1 vdda  nrt1  vss  rppd w=0.5u l=14.76u                      $ 62.5 kohm in all, sets the clamp level with the detector's rest share
xrtop2 nrt1  nrt2  vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrtop3 nrt2  nrt3  vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrtop4 nrt3  nrt4  vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrtop5 nrt4  nrt5  vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrtop6 nrt5  nrt6  vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrtop7 nrt6  nrt7  vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrtop8 nrt7  vfr   vss  rppd w=0.5u l=14.76u                      $ segment of xrtop, as drawn
xrsf  vfr   vfr   nrs  vss  sg13_hv_nmos w=2u  l=9.6u             $ pixel SF at 1/8 of its current, L x8 keeps its Vov
xrsel nrs   pd_hv_n rcl vss  sg13_hv_nmos w=6u  l=3.6u             $ pixel select at L x8, same triode drop; pd: cuts the replica, which xrpd would short
xrcas rcl   vcn   nrc  vss  sg13_hv_nmos w=4u  l=1u               $ 1/8 of the sink cascode
xrsnk nrc   vbn   vss  vss  sg13_hv_nmos w=1u  l=8u               $ one sink unit, 1 uA

* replica clamp
* xmr runs at the clamp's current density, so nr sits at the level where the
* clamp would carry the whole sink current.
xmr   ncd   rcl   nr   vss  sg13_hv_nmos w=20u l=1u ng=2          $ 1/8 of the clamp
xmrc  nr    vcn   nmrc vss  sg13_hv_nmos w=4u  l=1u               $ cascode, off in pd with vcn
xmrs  nmrc  vbn   vss  vss  sg13_hv_nmos w=1u  l=8u               $ one sink unit, 1 uA

* detector
* A subthreshold clamp alone still draws tens of nA at the lowest full-swing col
* at 85 C, and hundreds at ff, which bends the transfer. The pair compares col
* with nr and steers its tail onto rcl once col stands above the clamp level,
* which takes a further 0.13 V off the clamp's gate drive. At the clamp
* level xda takes a fifth of the tail, which xrtop allows for.
xda   rcl   col   ntl  vss  sg13_hv_nmos w=2u  l=1u ng=2          $ pulls rcl down while col is above the clamp level; two 1 um fingers about one drain, as drawn
xdb   ncd   nr    ntl  vss  sg13_hv_nmos w=8u  l=1u ng=8          $ four times xda, so xda's rest share is small; 1 um fingers to interleave with xda
xdtc  ntl   pd_hv_n ndt vss  sg13_hv_nmos w=4u  l=1u              $ pd: cuts the tail; as a vcn cascode it kicked vcn at each select
xdts  ndt   vbn   vss  vss  sg13_hv_nmos w=1u  l=8u               $ one sink unit, 1 uA tail

* rcl held low in power-down
* The replica carries no current in power-down, so rcl would float up and lift
* col above its rest level at the release. Held at vss, rcl rises through the
* replica follower, and col comes to rest from below.
xrpd  rcl   pd_hv vss   vss  sg13_hv_nmos w=0.5u l=0.45u            $ small, rcl rises through the replica follower in tens of ns

* clamp path
xcpd  ncd   pd_hv_n vdda vss sg13_hv_nmos w=8u  l=0.45u           $ pd: opens the path, leaves the clamp 1 V of drain headroom
xcl   ncd   rcl   col  vss  sg13_hv_nmos w=160u l=1u ng=16        $ weak inversion at 8 uA

.ends clamp
