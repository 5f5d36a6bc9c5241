* ==============================================================================
* array_group.sp  merged group of columns on the shared bias lines
* ==============================================================================
* One instance stands for n columns of the array. Every device is the
* column's own at n times its width, so it takes the mean draw of n columns.
* The group carries each device of a column that sits on vbn or vcn (sink,
* bias chain, clamp replica, amplifier load and its bias branches), a merged
* pixel for each of the two read rows on its own fd, the clamp, and the
* column lines and input capacitors of n columns. The amplifier input x is
* returned to vdda, because the amplifier holds it within millivolts.
.subckt colgroup ibias vbn vcn pd_hv pd_hv_n fast_hv fast_hv_n sela rsta selb rstb
+ vdda vss n=16

* ------------------------------------------------------------------------------
* Bias chain and sink, as csink
* ------------------------------------------------------------------------------
xdin    ibias ibias   vss  vss  sg13_hv_nmos w={n*1u}    l=8u    ng={n}
xmul    nmul  ibias   vss  vss  sg13_hv_nmos w={n*1u}    l=8u    ng={n}
xmoff   npl   pd_hv_n nmul vss  sg13_hv_nmos w={n*2u}    l=0.45u ng={n}
xpdio   npl   npl     vdda vdda sg13_hv_pmos w={n*2u}    l=1u    ng={n}
xpmir   vcn   npl     vdda vdda sg13_hv_pmos w={n*20u}   l=1u    ng={n*10}
xpoff   npl   pd_hv_n vdda vdda sg13_hv_pmos w={n*1u}    l=0.45u ng={n}
xrcas   vcn   vbd     vss  rppd w={n*0.5u} l=48u
xdio    vbd   vbd     vss  vss  sg13_hv_nmos w={n*10u}   l=8u    ng={n*10}
xvcnoff vcn   pd_hv   vss  vss  sg13_hv_nmos w={n*1u}    l=0.45u ng={n}
xrdyp   rdy   npl     vdda vdda sg13_hv_pmos w={n*0.3u}  l=4u    ng={n}
xrdyn   rdy   pd_hv   vss  vss  sg13_hv_nmos w={n*0.5u}  l=0.45u ng={n}
xfilt   vbd   vdda    mid  vss  sg13_hv_nmos w={n*0.45u} l=20u   ng={n}
xfast   vbd   fast_hv mid  vss  sg13_hv_nmos w={n*0.5u}  l=1u    ng={n}
xhold   mid   rdy     vbn  vss  sg13_hv_nmos w={n*0.5u}  l=1u    ng={n}
xdum    vbn fast_hv_n vbn  vss  sg13_hv_nmos w={n*0.5u}  l=0.5u  ng={n}
xcf     vbn   vss     cap_cmim w={sqrt(n)*25.8u} l={sqrt(n)*25.8u}
xcomp   vbn   pd_hv   cap_cmim w={sqrt(n)*4.6u}  l={sqrt(n)*4.6u}
xsink   ncas  vbn     vss  vss  sg13_hv_nmos w={n*8u}    l=8u    ng={n*8}
xcas    col   vcn     ncas vss  sg13_hv_nmos w={n*32u}   l=1u    ng={n*4}

* ------------------------------------------------------------------------------
* Clamp, as clamp
* ------------------------------------------------------------------------------
xrtop   vdda  vfr     vss  rppd w={n*0.5u} l=120u
xrsf    vfr   vfr     nrs  vss  sg13_hv_nmos w={n*2u}    l=9.6u  ng={n}
xrsel   nrs   pd_hv_n rcl  vss  sg13_hv_nmos w={n*6u}    l=3.6u  ng={n}
xrcasc  rcl   vcn     nrc  vss  sg13_hv_nmos w={n*4u}    l=1u    ng={n}
xrsnk   nrc   vbn     vss  vss  sg13_hv_nmos w={n*1u}    l=8u    ng={n}
xmr     ncd   rcl     nr   vss  sg13_hv_nmos w={n*20u}   l=1u    ng={n*2}
xmrc    nr    vcn     nmrc vss  sg13_hv_nmos w={n*4u}    l=1u    ng={n}
xmrs    nmrc  vbn     vss  vss  sg13_hv_nmos w={n*1u}    l=8u    ng={n}
xda     rcl   col     ntl  vss  sg13_hv_nmos w={n*2u}    l=1u    ng={n}
xdb     ncd   nr      ntl  vss  sg13_hv_nmos w={n*8u}    l=1u    ng={n}
xdtc    ntl   pd_hv_n ndt  vss  sg13_hv_nmos w={n*4u}    l=1u    ng={n}
xdts    ndt   vbn     vss  vss  sg13_hv_nmos w={n*1u}    l=8u    ng={n}
xrpd    rcl   pd_hv   vss  vss  sg13_hv_nmos w={n*0.5u}  l=0.45u ng={n}
xcpd    ncd   pd_hv_n vdda vss  sg13_hv_nmos w={n*8u}    l=0.45u ng={n}
xcl     ncd   rcl     col  vss  sg13_hv_nmos w={n*160u}  l=1u    ng={n*16}

* ------------------------------------------------------------------------------
* Amplifier devices on vbn and vcn, as colamp
* ------------------------------------------------------------------------------
* The load's drain returns to vdda. aout reaches vbn and vcn only through the
* cascode's overlap capacitance, which moves little with its level.
xm3     vdda  vcn     n1   vss  sg13_hv_nmos w={n*56u}   l=1u    ng={n*7}
xm4     n1    vbn     vss  vss  sg13_hv_nmos w={n*14u}   l=8u    ng={n*14}
xrref   vdda  vref    vss  rppd w={n*0.5u} l=384u
xcasa   vref  vcn     nra  vss  sg13_hv_nmos w={n*12u}   l=1u    ng={n*3}
xmra    nra   vbn     vss  vss  sg13_hv_nmos w={n*3u}    l=8u    ng={n*3}
xrcp    vdda  ncp     vss  rppd w={n*0.5u} l=288u
xdcp    vcp   vcp     ncp  ncp  sg13_hv_pmos w={n*8u}    l=0.5u  ng={n*2}
xcasb   vcp   vcn     nrb  vss  sg13_hv_nmos w={n*8u}    l=1u    ng={n*2}
xmrb    nrb   vbn     vss  vss  sg13_hv_nmos w={n*2u}    l=8u    ng={n*2}

* ------------------------------------------------------------------------------
* Read rows, as pixel3t, dark
* ------------------------------------------------------------------------------
xrsta   fda   rsta    vdda vdda sg13_hv_pmos w={n*0.5u}  l=0.45u ng={n}
xsfa    vdda  fda     srca vss  sg13_hv_nmos w={n*2u}    l=1.2u  ng={n}
xsela   srca  sela    col  vss  sg13_hv_nmos w={n*6u}    l=0.45u ng={n}
xpda    fda   vss     ddnwpsub w={n*5u} l=5u
xrstb   fdb   rstb    vdda vdda sg13_hv_pmos w={n*0.5u}  l=0.45u ng={n}
xsfb    vdda  fdb     srcb vss  sg13_hv_nmos w={n*2u}    l=1.2u  ng={n}
xselb   srcb  selb    col  vss  sg13_hv_nmos w={n*6u}    l=0.45u ng={n}
xpdb    fdb   vss     ddnwpsub w={n*5u} l=5u

* ------------------------------------------------------------------------------
* Column lines and amplifier inputs
* ------------------------------------------------------------------------------
* Per column: 16 pixel segments and the injection row (about 60 fF), and Cin
* of 2 pF.
xwcol   col   vss     cparasitic c={n*60f}
xcin    col   vdda    cap_cmim w={sqrt(2*n)*25.8u} l={sqrt(2*n)*25.8u}

.ends colgroup
