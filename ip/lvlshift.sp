* ==============================================================================
* lvlshift.sp  1.2 V to 3.3 V level shifter
* ==============================================================================
* out follows in and out_n is its complement, both at vdda. One pull-down is
* always off, so the latch draws no static current.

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
xmp2  out   out_n  vdda  vdda  sg13_hv_pmos  w=0.3u  l=2u            $ mirror of xmp1

.ends lvlshift
