* ==============================================================================
* models.sp  bench models: photodiode, tester, bias source, ADC load
* ==============================================================================

* ------------------------------------------------------------------------------
* Photodiode: kit n-well/p-substrate diode with its photocurrent
* ------------------------------------------------------------------------------
.subckt photodiode fd vss iph=1n
xd   fd  vss ddnwpsub w=5u l=5u                           $ 25 um2 n-well, the usual 3T photodiode
iph  fd  vss {iph}
.ends photodiode

* ------------------------------------------------------------------------------
* Tester pin: source, series resistance, pin and cable capacitance
* ------------------------------------------------------------------------------
.subckt testerpin tp vss level=3.0
vsrc src  vss {level}
rs   src  tp  50
cpin tp   vss 10p
.ends testerpin

* ------------------------------------------------------------------------------
* Tester in test mode: level source with its ready answer
* ------------------------------------------------------------------------------
* The source sits 0.1 V x (k + 1) below vdda for level k and settles through
* 10k and 1n (10 us). It is built on vdda so that the pin never rises above the
* supply during the ramp, and it starts settled at level 0 because a tester
* sets its first level before the test starts. ready is high while the source
* is within 0.5 mV of its target, so it drops as soon as the level changes.
.subckt tester tp ready lvl0 lvl1 lvl2 vdda vss
btgt tgt   vss v = -0.1 * (1 + (v(lvl0) > {vdd_logic/2}) + 2 * (v(lvl1) > {vdd_logic/2}) + 4 * (v(lvl2) > {vdd_logic/2}))
rset tgt   off   10k
cset off   vss   1n ic=-0.1
bsrc src   vss   v = v(vdda) + v(off)
rs   src   tp    50
cpin tp    vss   10p
brdy rdy   vss   v = {vdd_logic} * (abs(v(off) - v(tgt)) < 0.5m)
rrdy rdy   ready 1k
crdy ready vss   10f
.ends tester

* ------------------------------------------------------------------------------
* Bias current: 1 uA reference, off while pd is high
* ------------------------------------------------------------------------------
* The compliance term stops the source from pulling ibias above vdda.
.subckt biassrc vdda ibias pd vss ibias_value=1u
bsrc vdda ibias i = {ibias_value} * max(0, min(1, 1 - v(pd) / {vdd_logic})) * tanh(max(v(vdda, ibias), 0) / 0.1)
rout vdda ibias 100meg
cout ibias vss 0.1p
.ends biassrc

* ------------------------------------------------------------------------------
* ADC input load on each CDS output
* ------------------------------------------------------------------------------
.subckt adcload in vss
cin in  vss 0.2p
rin in  vss 10g
.ends adcload

* ------------------------------------------------------------------------------
* Photodiode past forward bias: the kit diode with continuous sidewall charge
* ------------------------------------------------------------------------------
* The kit's ddnwpsub of 25 um2, rebuilt element by element from its model
* cards. ngspice 45 continues a sidewall's depletion charge past php/2 of
* forward bias with the bottom junction's constant, so the kit diode's charge
* steps by about 1.7 fC where fd passes 0.255 V below vss, and a transient
* stops there at any step size. Here each sidewall capacitance has an element
* whose bottom constants equal its sidewall ones. Current and capacitance match
* the kit's at every bias and temperature, apart from one more gmin across fd.
.subckt photodiode_fwd fd vss iph=1n
douter  vss fd pdf_outer  area=25    pj=0
dedge   vss fd pdf_edge   area=20    pj=20
dcorner vss fd pdf_corner area=1e-10 pj=14.4
darea   vss fd pdf_area   area=25    pj=0
dareasw vss fd pdf_areasw area=1e-10 pj=20
iph     fd  vss {iph}
.model pdf_outer  d level=1 tnom=27 tlev=2 tlevc=0 is=4.052e-18 n=1.01 ik=1.023e-9 xti=2.112
+ bv=94.7 nbv=6 tcv=-422.386e-6 isr=86e-18 rs=5e5
.model pdf_edge   d level=1 tnom=27 tlev=2 tlevc=0 is=4.052e-18 n=1.01 jsw=17.26e-18 ik=1.023e-9
+ xti=2.112 bv=13.54 nbv=0.5 tcv=-747.415e-6 isr=10e-18 rs=10e3
.model pdf_corner d level=1 tnom=27 tlev=2 tlevc=0 jsw=1e-25 cjsw=389.8354e-18 mjsw=0.3029153
+ php=0.51 vj=0.51 m=0.3029153 bv=145 nbv=200
.model pdf_area   d level=1 tnom=27 tlev=2 tlevc=0 is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357
+ bv=154.5533 nbv=200
.model pdf_areasw d level=1 tnom=27 tlev=2 tlevc=0 is=1e-25 cjsw=471.3008e-18 mjsw=0.2842892
+ php=0.6372219 vj=0.6372219 m=0.2842892
.ends photodiode_fwd
