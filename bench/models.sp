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
