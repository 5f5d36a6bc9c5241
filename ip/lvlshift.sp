* ==============================================================================
* lvlshift.sp  1.2 V to 3.3 V level shifters, clear and set
* ==============================================================================
* out follows in and out_n is its complement, both at vdda. One pull-down is
* always off, so the latch draws no static current.
*
* Without vddl both pull-downs are off. On a vdda ramp from 0 V both outputs
* start low, so the xpa-xpb stack lifts det, and xps cuts the pull-up of the
* output that must stay low. The other output rises and the keeper xmk then
* holds the low one. lvlshift comes up with out low, lvlshift_set with out
* high, while both outputs carry gate load. A lvlshift whose out drives
* nothing and whose out_n carries a 100 fF line comes up with out high, so
* core.sp gives the bare outputs a gate load. With vddl present xnv holds det
* at vss, so xps stays on. In either settled state one device of the stack is
* off, so det draws no current.

.subckt lvlshift in out out_n vddl vdda vss

* ------------------------------------------------------------------------------
* Input inverter, thin oxide on vddl
* ------------------------------------------------------------------------------
xmpi  in_b  in     vddl  vddl  sg13_lv_pmos  w=0.6u  l=0.13u         $ twice nmos, balanced
xmni  in_b  in     vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u         $ small, drives one gate

* ------------------------------------------------------------------------------
* Pull-downs, thick oxide, gates at vddl level
* ------------------------------------------------------------------------------
xmn1  out_n in     vss   vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ 5x latch at ss/sf cold
xmn2  out   in_b   vss   vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ mirror of xmn1

* ------------------------------------------------------------------------------
* Cross-coupled latch, thick oxide on vdda
* ------------------------------------------------------------------------------
xmp1  out_n out    vdda  vdda  sg13_hv_pmos  w=0.3u  l=2u            $ long L, weak load
xmp2  out   out_n  up    vdda  sg13_hv_pmos  w=0.3u  l=2u            $ mirror of xmp1, fed through xps
xps   up    det    vdda  vdda  sg13_hv_pmos  w=0.6u  l=0.45u         $ short, small drop in series with xmp2
xmk   out   out_n  vss   vss   sg13_hv_nmos  w=0.3u  l=2u            $ long L, yields to xmp2 in a flip

* ------------------------------------------------------------------------------
* Power-up detector
* ------------------------------------------------------------------------------
xpa   mid   out    vdda  vdda  sg13_hv_pmos  w=0.3u  l=0.7u          $ det still leads out with 10 fF more on det
xpb   det   out_n  mid   vdda  sg13_hv_pmos  w=0.3u  l=0.7u          $ as xpa
xnv   det   vddl   vss   vss   sg13_hv_nmos  w=2u    l=0.45u         $ det under 0.15 V in a flip at sf cold, 1.08 V

.ends lvlshift

.subckt lvlshift_set in out out_n vddl vdda vss

* ------------------------------------------------------------------------------
* Input inverter, thin oxide on vddl
* ------------------------------------------------------------------------------
xmpi  in_b  in     vddl  vddl  sg13_lv_pmos  w=0.6u  l=0.13u         $ as lvlshift
xmni  in_b  in     vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u         $ as lvlshift

* ------------------------------------------------------------------------------
* Pull-downs, thick oxide, gates at vddl level
* ------------------------------------------------------------------------------
xmn1  out_n in     vss   vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ as lvlshift
xmn2  out   in_b   vss   vss   sg13_hv_nmos  w=3u    l=0.45u  ng=2   $ as lvlshift

* ------------------------------------------------------------------------------
* Cross-coupled latch, thick oxide on vdda
* ------------------------------------------------------------------------------
xmp1  out_n out    up    vdda  sg13_hv_pmos  w=0.3u  l=2u            $ as lvlshift, fed through xps
xmp2  out   out_n  vdda  vdda  sg13_hv_pmos  w=0.3u  l=2u            $ as lvlshift
xps   up    det    vdda  vdda  sg13_hv_pmos  w=0.6u  l=0.45u         $ as lvlshift
xmk   out_n out    vss   vss   sg13_hv_nmos  w=0.3u  l=2u            $ as lvlshift, holds out_n low

* ------------------------------------------------------------------------------
* Power-up detector
* ------------------------------------------------------------------------------
xpa   mid   out_n  vdda  vdda  sg13_hv_pmos  w=0.3u  l=0.7u          $ as lvlshift, gated by the low output
xpb   det   out    mid   vdda  sg13_hv_pmos  w=0.3u  l=0.7u          $ as lvlshift
xnv   det   vddl   vss   vss   sg13_hv_nmos  w=2u    l=0.45u         $ as lvlshift

.ends lvlshift_set
