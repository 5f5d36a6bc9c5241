* ==============================================================================
* injrow.sp  test-injection row driven from the tester pin
* ==============================================================================
.subckt injrow tp col sel rst_n tg tg_n vdda vss

* pixel devices, same sizes as pixel3t
xrst gate rst_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u   $ as pixel3t
xsf  vdda gate  src  vss  sg13_hv_nmos w=2u   l=1.2u    $ as pixel3t, so both paths share A_sf
xsel src  sel   col  vss  sg13_hv_nmos w=6u   l=0.45u   $ as pixel3t

* tester transmission gate
xtgn tp tg   gate vss  sg13_hv_nmos w=0.5u l=0.45u         $ minimum, small charge onto the 2 fF gate
xtgp tp tg_n gate vdda sg13_hv_pmos w=1u   l=0.45u         $ conducts at the 2.5 to 3.3 V tester levels

.ends injrow
