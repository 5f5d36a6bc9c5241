* ==============================================================================
* pixel3t.sp  three-transistor pixel, hard PMOS reset
* ==============================================================================
.subckt pixel3t fd col sel rst_n vdda vss

* reset, source follower, select
xrst fd  rst_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u   $ small, keeps fd capacitance low; hard reset to vdda
xsf  vdda fd   src  vss  sg13_hv_nmos w=2u   l=1.2u    $ Vov 0.25 V at 8 uA (strong inversion), 2.4 um2 for 1/f
xsel src  sel  col  vss  sg13_hv_nmos w=6u   l=0.45u   $ wide, stays in triode at the reset level

.ends pixel3t
