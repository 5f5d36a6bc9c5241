* ==============================================================================
* cds.sp  two-capacitor correlated double sampler
* ==============================================================================
.subckt cds aout cds_s cds_r shs_hv shs_hv_n shr_hv shr_hv_n vdda vss

* signal sample
xsn aout shs_hv   cds_s vss  sg13_hv_nmos w=0.5u l=0.45u   $ small, charge injection within 0.2 %
xsp aout shs_hv_n cds_s vdda sg13_hv_pmos w=1u   l=0.45u   $ conducts over the 1.4 to 2.9 V range
xcs1 cds_s vss cap_cmim w=18.23u l=18.23u                  $ Cs 1 pF in two halves, kT/C 64 uV at 27 C
xcs2 cds_s vss cap_cmim w=18.23u l=18.23u                  $ second half, cross-coupled with Cr

* reset sample
xrn aout shr_hv   cds_r vss  sg13_hv_nmos w=0.5u l=0.45u   $ as the signal gate
xrp aout shr_hv_n cds_r vdda sg13_hv_pmos w=1u   l=0.45u   $ as the signal gate
xcr1 cds_r vss cap_cmim w=18.23u l=18.23u                  $ Cr 1 pF in two halves, matches Cs
xcr2 cds_r vss cap_cmim w=18.23u l=18.23u                  $ second half, cross-coupled with Cs

.ends cds
