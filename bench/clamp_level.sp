clamp_level: clamp level against its replica, whole sink current through the clamp
* ==============================================================================
* clamp_level.sp  col against nr with the clamp carrying the sink current
* ==============================================================================
.include bench/models.sp

* ------------------------------------------------------------------------------
* Supplies and power-down lines
* ------------------------------------------------------------------------------
vdda  vdda    0 {vdd}
vpd   pd_hv   0 0
vpdn  pd_hv_n 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, as the sink makes it
* ------------------------------------------------------------------------------
* 10 uA into ten 1u/8u diode units gives 1 uA a unit, and the 25 kohm rppd
* lifts vcn 0.25 V above vbn, as in ip/csink.sp. The bench source stops at
* its compliance limit, because with an ideal source one mismatch sample
* settled with vbn thousands of volts under vss.
xbias vdda vcn 0 0 biassrc ibias_value=10u
xrcas vcn  vbn 0 rppd w=0.5u l=48u
xdio  vbn  vbn 0 0 sg13_hv_nmos w=10u l=8u ng=10

* ------------------------------------------------------------------------------
* Clamp alone on col
* ------------------------------------------------------------------------------
* No pixel holds col, so the clamp carries the whole 8 uA and col stands at
* the level that the replica clamp marks on nr.
xdut  col pd_hv pd_hv_n vbn vcn vdda 0 clamp
isink col 0 8u

.control
set noaskquit
op
let col_v = v(col)
let nr_v = v(xdut.nr)
let rcl_v = v(xdut.rcl)
let vbn_v = v(vbn)
let col_minus_nr_mv = 1000 * (col_v - nr_v)
echo "col_v = $&col_v"
echo "nr_v = $&nr_v"
echo "rcl_v = $&rcl_v"
echo "vbn_v = $&vbn_v"
echo "col_minus_nr_mv = $&col_minus_nr_mv"
.endc
.end
