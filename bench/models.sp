* ==============================================================================
* models.sp  bench models: photodiode, tester pin, bias source, ADC load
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
