lvlshift bench: flip delays, idle current, pull-down ratio
* ==============================================================================
* lvlshift.sp  level shifter delays, idle current, contention
* ==============================================================================
* Edges are taken at half swing, vdd_logic/2 on in and vdd/2 on the outputs.
* Every figure covers both lvlshift and lvlshift_set and keeps the worse.
* pull_ratio is taken on held copies in contention, on both sides of each
* cell, since each cell has one latch PMOS behind xps and one without.

.include ip/lvlshift.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vdds   vdda_s 0      {vdd}
vddl   vddl   0      {vdd_logic}

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* 1 kohm source with 1 ns edges; rises at 20 ns, falls at 320 ns
vin    src    0      pulse(0 {vdd_logic} 20n 1n 1n 299n 1u)
rin    src    in     1k
xdut   in     out    out_n   vddl  vdda    0  lvlshift
xset   in     outs   outs_n  vddl  vdda_s  0  lvlshift_set
cout   out    0      20f
coutn  out_n  0      20f
couts  outs   0      20f
coutsn outs_n 0      20f

* ------------------------------------------------------------------------------
* Contention copies
* ------------------------------------------------------------------------------
* The pulled output is held at vdd/2 and the other at 0. Copy a has the
* latch on vdd, so its held source carries the pull-down less the latch
* PMOS. Copy b has the latch on vdd/2, where that PMOS has no drain-source
* voltage, so its source carries the pull-down alone.
vfull  vdda_c 0      {vdd}
vhalf  vdda_h 0      {vdd/2}
vinh   in_h   0      {vdd_logic}

* lvlshift, xmn1 against xmp1
vo1a   o1a    0      0
vn1a   n1a    0      {vdd/2}
x1a    in_h   o1a    n1a    vddl  vdda_c  0  lvlshift
vo1b   o1b    0      0
vn1b   n1b    0      {vdd/2}
x1b    in_h   o1b    n1b    vddl  vdda_h  0  lvlshift

* lvlshift, xmn2 against xmp2 and xps
vo2a   o2a    0      {vdd/2}
vn2a   n2a    0      0
x2a    0      o2a    n2a    vddl  vdda_c  0  lvlshift
vo2b   o2b    0      {vdd/2}
vn2b   n2b    0      0
x2b    0      o2b    n2b    vddl  vdda_h  0  lvlshift

* lvlshift_set, xmn1 against xmp1 and xps
vo3a   o3a    0      0
vn3a   n3a    0      {vdd/2}
x3a    in_h   o3a    n3a    vddl  vdda_c  0  lvlshift_set
vo3b   o3b    0      0
vn3b   n3b    0      {vdd/2}
x3b    in_h   o3b    n3b    vddl  vdda_h  0  lvlshift_set

* lvlshift_set, xmn2 against xmp2
vo4a   o4a    0      {vdd/2}
vn4a   n4a    0      0
x4a    0      o4a    n4a    vddl  vdda_c  0  lvlshift_set
vo4b   o4b    0      {vdd/2}
vn4b   n4b    0      0
x4b    0      o4b    n4b    vddl  vdda_h  0  lvlshift_set

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear
.save v(vddl) v(vdda) v(in) v(out) v(out_n) v(outs) v(outs_n) i(vdda) i(vdds)
+ i(vn1a) i(vn1b) i(vo2a) i(vo2b) i(vn3a) i(vn3b) i(vo4a) i(vo4b)
.tran 20p 620n 0 0.1n

.control
run
let hl = v(vddl)[0]/2
let hv = v(vdda)[0]/2

* rising input
meas tran t_in_r    when v(in)=$&hl     rise=1
meas tran t_out_r   when v(out)=$&hv    rise=1
meas tran t_outn_f  when v(out_n)=$&hv  fall=1
meas tran t_outs_r  when v(outs)=$&hv   rise=1
meas tran t_outsn_f when v(outs_n)=$&hv fall=1

* falling input
meas tran t_in_f    when v(in)=$&hl     fall=1
meas tran t_out_f   when v(out)=$&hv    fall=1
meas tran t_outn_r  when v(out_n)=$&hv  rise=1
meas tran t_outs_f  when v(outs)=$&hv   fall=1
meas tran t_outsn_r when v(outs_n)=$&hv rise=1

* static vdda current, high and low states
meas tran i_hi   avg i(vdda) from=200n to=300n
meas tran i_lo   avg i(vdda) from=500n to=600n
meas tran i_s_hi avg i(vdds) from=200n to=300n
meas tran i_s_lo avg i(vdds) from=500n to=600n

* held-source currents
meas tran i_1a avg i(vn1a) from=500n to=600n
meas tran i_1b avg i(vn1b) from=500n to=600n
meas tran i_2a avg i(vo2a) from=500n to=600n
meas tran i_2b avg i(vo2b) from=500n to=600n
meas tran i_3a avg i(vn3a) from=500n to=600n
meas tran i_3b avg i(vn3b) from=500n to=600n
meas tran i_4a avg i(vo4a) from=500n to=600n
meas tran i_4b avg i(vo4b) from=500n to=600n

* delays, worse cell and worse output
let rise = vector(4)
let rise[0] = t_out_r
let rise[1] = t_outn_f
let rise[2] = t_outs_r
let rise[3] = t_outsn_f
let fall = vector(4)
let fall[0] = t_out_f
let fall[1] = t_outn_r
let fall[2] = t_outs_f
let fall[3] = t_outsn_r
let flip_rise_ns = 1e9 * (vecmax(rise) - t_in_r)
let flip_fall_ns = 1e9 * (vecmax(fall) - t_in_f)

* idle, worse cell and worse state
let idle = vector(4)
let idle[0] = abs(i_hi)
let idle[1] = abs(i_lo)
let idle[2] = abs(i_s_hi)
let idle[3] = abs(i_s_lo)
let idle_na = 1e9 * vecmax(idle)

* pull-down over latch PMOS, lowest of the four
let ratio = vector(4)
let ratio[0] = -i_1b / (i_1a - i_1b)
let ratio[1] = -i_2b / (i_2a - i_2b)
let ratio[2] = -i_3b / (i_3a - i_3b)
let ratio[3] = -i_4b / (i_4a - i_4b)
let pull_ratio = vecmin(ratio)

echo "flip_rise_ns = $&flip_rise_ns"
echo "flip_fall_ns = $&flip_fall_ns"
echo "idle_na = $&idle_na"
echo "pull_ratio = $&pull_ratio"
.endc

.end
