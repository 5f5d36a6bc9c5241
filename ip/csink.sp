* ==============================================================================
* csink.sp  column current sink and held bias line
* ==============================================================================
.subckt csink col ibias vbn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss

* reference diode and cascode bias
xrcas ibias vbd vss rhigh w=0.5u l=75u                    $ 200 kohm at 1 uA: ibias is the cascode gate, 0.2 V above vbd
xdio  vbd   vbd vss vss sg13_hv_nmos w=1u l=8u            $ 1 uA at gm/Id 4.6, sets gm4/gm1 below 0.25
xvcnoff ibias pd_hv vss vss sg13_hv_nmos w=1u l=0.45u       $ pd: cascode gates to vss cut every branch

* filter, hold and bypass
xfilt vbd pd_hv_n vbn vss sg13_hv_nmos w=0.45u l=20u      $ about 150 kohm in triode, off in pd so vbn holds
xfast vbd fast_hv vbn vss sg13_hv_nmos w=4u l=0.45u       $ bypass at release, C/gm refresh
xdum  vbn fast_hv_n vbn vss sg13_hv_nmos w=2u l=0.45u     $ half-size dummy takes back the bypass charge
xcf   vbn vss cap_cmim w=25.8u l=25.8u                    $ 1 pF hold and filter capacitor

* cascoded sink
xsink ncas vbn vss vss sg13_hv_nmos w=8u l=8u ng=8        $ 8 uA, eight diode units
xcas  col  ibias ncas vss sg13_hv_nmos w=32u l=1u ng=4      $ low density, small Vgs leaves headroom on col

.ends csink
