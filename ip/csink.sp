* ==============================================================================
* csink.sp  column current sink and held bias line
* ==============================================================================
.subckt csink col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss

* vbn and vcn are tied across the array, so the columns' bias chains act as
* one reference and only the sink's own threshold differs from column to
* column.

* input diode and x10 current gain
xdin  ibias ibias vss  vss  sg13_hv_nmos w=1u   l=8u ng=2       $ takes the 1 uA bench current, 8 um2 against 1/f, two fingers to draw abba with xmul
xmul  nmul  ibias vss  vss  sg13_hv_nmos w=1u   l=8u ng=2       $ 1 uA copy of the input, two fingers as xdin
xmoff npl   pd_hv_n nmul vss sg13_hv_nmos w=2u  l=0.45u         $ pd: opens the gain branch
xpdio npl   npl   vdda vdda sg13_hv_pmos w=2u   l=1u            $ PMOS diode, one unit
xpmir vcn   npl   vdda vdda sg13_hv_pmos w=20u  l=1u ng=10      $ ten units, 10 uA into the reference diode
xpoff npl   pd_hv_n vdda vdda sg13_hv_pmos w=1u l=0.45u         $ pd: parks the PMOS gates at vdda

* reference diode and cascode bias
xrcas vcn   vbd   vss rppd w=0.5u l=48u                         $ 25 kohm at 10 uA lifts vcn 0.25 V above vbd, poly so it holds over corners
xdio  vbd   vbd   vss vss  sg13_hv_nmos w=10u l=8u ng=10        $ ten 1u/8u units at 1 uA each, gm 47 uS, C/gm 47 ns
xvcnoff vcn pd_hv vss vss  sg13_hv_nmos w=1u  l=0.45u           $ pd: cascode gates to vss cut every branch

* ready detector
xrdyp rdy   npl   vdda vdda sg13_hv_pmos w=0.3u l=4u              $ tens of nA once the mirror conducts, so rdy lags the reference
xrdyn rdy   pd_hv vss  vss  sg13_hv_nmos w=0.5u l=0.45u           $ pd: holds rdy low, faster than vbd collapses

* filter, hold and bypass
xfilt vbd   vdda  mid  vss  sg13_hv_nmos w=0.45u l=20u            $ about 275 kohm in triode, gate fixed so it injects nothing
xfast vbd   fast_hv mid vss sg13_hv_nmos w=0.5u l=1u              $ bypass, 8 kohm against 1/gm of 21 kohm
xhold mid   rdy   vbn  vss  sg13_hv_nmos w=0.5u l=1u              $ joins vbn to the reference only once it is up, long against leakage in pd
xdum  vbn fast_hv_n vbn vss sg13_hv_nmos w=0.5u l=0.5u            $ half the gate area takes back the bypass charge
xcf   vbn vss cap_cmim w=15.6u l=42.65u                         $ 1 pF hold and filter capacitor, narrow to fit the 17.8 um strip
xcomp vbn pd_hv cap_cmim w=4.6u l=4.6u                          $ 32 fF, returns the charge that the mirror gates give up in pd

* cascoded sink
xsink ncas vbn vss vss sg13_hv_nmos w=8u l=8u ng=8              $ 8 uA, eight diode units
xcas  col  vcn ncas vss sg13_hv_nmos w=32u l=1u ng=4            $ low density, small Vgs leaves headroom on col

.ends csink
