lvlshift bench: flip delays, idle current, pull-down ratio
* ==============================================================================
* lvlshift.sp  level shifter delays, idle current, contention
* ==============================================================================
* Edges are taken at half swing, vdd_logic/2 on in and vdd/2 on the outputs.
* pull_ratio is taken on a held copy of the shifter in contention.

.include ip/lvlshift.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vddl   vddl   0      {vdd_logic}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* 1 kohm source with 1 ns edges; rises at 20 ns, falls at 320 ns
vin    src    0      pulse(0 {vdd_logic} 20n 1n 1n 299n 1u)
rin    src    in     1k
xdut   in     out    out_n  vddl  vdda  0  lvlshift
cout   out    0      20f
coutn  out_n  0      20f

* ------------------------------------------------------------------------------
* Contention copy
* ------------------------------------------------------------------------------
* in high, out held at 0, out_n held at vdd/2: xmn1 fights xmp1.
* i(vfo) is the xmp2 current, so xmp1 = vdda_c current less i(vfo).
vddac  vdda_c 0      {vdd}
vinc   in_c   0      {vdd_logic}
vfo    out_c  0      0
vfn    outn_c 0      {vdd/2}
xcon   in_c   out_c  outn_c vddl  vdda_c  0  lvlshift

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option method=gear
.save v(vddl) v(vdda) v(in) v(out) v(out_n) i(vdda) i(vddac) i(vfo) i(vfn)
.tran 20p 620n 0 0.1n

.control
run
let hl = v(vddl)[0]/2
let hv = v(vdda)[0]/2
* rising input
meas tran t_in_r   when v(in)=$&hl    rise=1
meas tran t_out_r  when v(out)=$&hv   rise=1
meas tran t_outn_f when v(out_n)=$&hv fall=1
* falling input
meas tran t_in_f   when v(in)=$&hl    fall=1
meas tran t_out_f  when v(out)=$&hv   fall=1
meas tran t_outn_r when v(out_n)=$&hv rise=1
* static vdda current, high and low states
meas tran i_hi avg i(vdda) from=200n to=300n
meas tran i_lo avg i(vdda) from=500n to=600n
* contention currents
meas tran i_sup avg i(vddac) from=500n to=600n
meas tran i_p2  avg i(vfo)   from=500n to=600n
meas tran i_fn  avg i(vfn)   from=500n to=600n

let flip_rise_ns = 1e9 * (max(t_out_r, t_outn_f) - t_in_r)
let flip_fall_ns = 1e9 * (max(t_out_f, t_outn_r) - t_in_f)
let idle_na      = 1e9 * max(abs(i_hi), abs(i_lo))
let i_p1         = -i_sup - i_p2
let i_n1         = i_p1 - i_fn
let pull_ratio   = i_n1 / i_p1
echo "flip_rise_ns = $&flip_rise_ns"
echo "flip_fall_ns = $&flip_fall_ns"
echo "idle_na = $&idle_na"
echo "pull_ratio = $&pull_ratio"
.endc

.end
