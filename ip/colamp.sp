* ==============================================================================
* colamp.sp  gain-2 capacitive-feedback column amplifier
* ==============================================================================
* aout is the amplifier output and afb the feedback side, joined one level up
.subckt colamp col aout afb x vbn vcn az_hv az_hv_n pd_hv pd_hv_n vdda vss

* input and feedback capacitors, Cu = 1 pF
xcin1 x col cap_cmim     w=25.8u l=25.8u                 $ Cin = 2 Cu sets gain 2
xcin2 x col cap_cmim     w=25.8u l=25.8u                 $ second Cin unit
xcf   x cfo cap_cmim     w=25.8u l=25.8u                 $ Cf = Cu, top plate on x

* auto-zero and output-plate switches
xaz   x    az_hv_n afb  vdda sg13_hv_pmos w=4u   l=0.45u  $ about 1 kohm at x = vdda - 0.65 V, under 2 kohm
xcfr  cfo  az_hv_n vref vdda sg13_hv_pmos w=2u   l=0.45u  $ holds the Cf output plate at v_ref in auto-zero
xcfon cfo  az_hv_n afb  vss  sg13_hv_nmos w=2u   l=0.45u  $ Cf to output, low half of the swing
xcfop cfo  azl     afb  vdda sg13_hv_pmos w=4u   l=0.45u  $ Cf to output, high half of the swing

* late phase for xcfop
* xcfop must close only after xaz has opened, because x takes its charge when
* xaz opens and an earlier path from aout drags v_ref onto the Cf plate.
* az_hv_n rises slowly through the shifter latch, so azl follows it through a
* skewed inverter whose threshold lies above the turn-off point of xaz.
xlp   azl  az_hv_n vdda vdda sg13_hv_pmos w=2u   l=0.45u  $ strong pull-up, threshold near 2/3 vdda
xln   azl  az_hv_n vss  vss  sg13_hv_nmos w=0.5u l=2u     $ weak pull-down, azl falls late

* cascoded common-source stage, 14 uA
xm1   p1   x    vdda vdda sg13_hv_pmos w=256u l=0.5u ng=16  $ 128 um2 against 1/f, gm1 near 0.31 mS in weak inversion, Cgg 0.25 pF under 0.7 Cf
xm2   aout vcp  p1   p1   sg13_hv_pmos w=56u  l=0.5u ng=7   $ cascode in its own well at 0.25 uA/um, seven replica units
xm3   aout vcn  n1   vss  sg13_hv_nmos w=56u  l=1u   ng=7   $ cascode at the sink's 0.25 uA/um, shares vcn
xm4   n1   vbn  vss  vss  sg13_hv_nmos w=14u  l=8u   ng=14  $ 14 diode units, gm4/gm1 near 0.21 at Vov 0.43 V
xpu   aout pd_hv_n vdda vdda sg13_hv_pmos w=0.5u l=0.45u    $ pd: output and x parked at vdda

* v_ref, 3 uA
xrref vdda vref vss rppd w=0.5u l=384u                   $ 200 kohm at 3 uA: vdda - 0.6 V within 11 % over corners, 200 ns against the Cf plate charge
xcasa vref vcn  nra  vss  sg13_hv_nmos w=12u l=1u ng=3   $ branch cascode at the sink's density, off in pd with vcn
xmra  nra  vbn  vss  vss  sg13_hv_nmos w=3u l=8u ng=3    $ three diode units, 3 uA

* PMOS cascode bias, 2 uA through a replica of M2
xrcp  vdda ncp  vss rppd w=0.5u l=288u                   $ 150 kohm: M1 keeps 0.3 V Vsd, poly resistor so the drop tracks v_ref
xdcp  vcp  vcp  ncp  ncp  sg13_hv_pmos w=8u l=0.5u ng=2  $ M2 at 1/7 scale in its own well, so Vsg tracks M2
xcasb vcp  vcn  nrb  vss  sg13_hv_nmos w=8u l=1u ng=2    $ branch cascode at the sink's density, off in pd with vcn
xmrb  nrb  vbn  vss  vss  sg13_hv_nmos w=2u l=8u ng=2    $ two diode units, 2 uA

.ends colamp
