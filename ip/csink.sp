* ==============================================================================
* csink.sp  column current sink and held bias line
* ==============================================================================
.subckt csink col ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n vdda vss ncol=1

* vbn and vcn are tied across the array, so the columns' bias chains act as
* one reference and only the sink's own threshold differs from column to
* column. ncol merges that many columns into one instance, for a bench that
* stands in for the rest of the array.

* input diode and x10 current gain
xdin  ibias ibias vss  vss  sg13_hv_nmos w={ncol*1u}   l=8u ng={ncol}            $ takes the 1 uA bench current, 8 um2 against 1/f
xmul  nmul  ibias vss  vss  sg13_hv_nmos w={ncol*1u}   l=8u ng={ncol}            $ 1 uA copy of the input
xmoff npl   pd_hv_n nmul vss sg13_hv_nmos w={ncol*2u}  l=0.45u ng={ncol}         $ pd: opens the gain branch
xpdio npl   npl   vdda vdda sg13_hv_pmos w={ncol*2u}   l=1u ng={ncol}            $ PMOS diode, one unit
xpmir vcn   npl   vdda vdda sg13_hv_pmos w={ncol*20u}  l=1u ng={ncol*10}      $ ten units, 10 uA into the reference diode
xpoff npl   pd_hv_n vdda vdda sg13_hv_pmos w={ncol*1u} l=0.45u ng={ncol}         $ pd: parks the PMOS gates at vdda

* reference diode and cascode bias
xrcas vcn   vbd   vss rppd w=0.5u l=48u m={ncol}                         $ 25 kohm at 10 uA lifts vcn 0.25 V above vbd, poly so it holds over corners
xdio  vbd   vbd   vss vss  sg13_hv_nmos w={ncol*10u} l=8u ng={ncol*10}        $ ten 1u/8u units at 1 uA each, gm 47 uS, C/gm 47 ns
xvcnoff vcn pd_hv vss vss  sg13_hv_nmos w={ncol*1u}  l=0.45u ng={ncol}           $ pd: cascode gates to vss cut every branch

* ready detector
xrdyp rdy   npl   vdda vdda sg13_hv_pmos w={ncol*0.3u} l=4u ng={ncol}              $ tens of nA once the mirror conducts, so rdy lags the reference
xrdyn rdy   pd_hv vss  vss  sg13_hv_nmos w={ncol*0.5u} l=0.45u ng={ncol}           $ pd: holds rdy low, faster than vbd collapses

* filter, hold and bypass
xfilt vbd   vdda  mid  vss  sg13_hv_nmos w={ncol*0.45u} l=20u ng={ncol}            $ about 275 kohm in triode, gate fixed so it injects nothing
xfast vbd   fast_hv mid vss sg13_hv_nmos w={ncol*0.5u} l=1u ng={ncol}              $ bypass, 8 kohm against 1/gm of 21 kohm
xhold mid   rdy   vbn  vss  sg13_hv_nmos w={ncol*0.5u} l=1u ng={ncol}              $ joins vbn to the reference only once it is up, long against leakage in pd
xdum  vbn fast_hv_n vbn vss sg13_hv_nmos w={ncol*0.5u} l=0.5u ng={ncol}            $ half the gate area takes back the bypass charge
xcf   vbn vss cap_cmim w={sqrt(ncol)*25.8u} l={sqrt(ncol)*25.8u}                          $ 1 pF hold and filter capacitor
xcomp vbn pd_hv cap_cmim w={sqrt(ncol)*4.6u} l={sqrt(ncol)*4.6u}                          $ 32 fF, returns the charge that the mirror gates give up in pd

* cascoded sink
xsink ncas vbn vss vss sg13_hv_nmos w={ncol*8u} l=8u ng={ncol*8}              $ 8 uA, eight diode units
xcas  col  vcn ncas vss sg13_hv_nmos w={ncol*32u} l=1u ng={ncol*4}            $ low density, small Vgs leaves headroom on col

.ends csink
