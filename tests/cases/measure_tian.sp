measure_tian: loop gain of a known bilateral loop
* ==============================================================================
* measure_tian.sp  known-answer case for the Tian probe
* ==============================================================================
* gm = 1 mS into 10 kohm, fed back into 10 kohm: T = gm (R1 || Rin) = 5.
.include ../../bench/measure.sp
g1   a 0 b 0 1m
r1   a 0 10k
c1   a 0 1p
rin  b 0 {rin}
.param rin = 10k
vprobe a b dc 0 ac 1
iprobe 0 b dc 0 ac 0

.control
ac dec 10 1k 10g
let tv = -v(a)/v(b)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1k 10g
let t = tian_loop(ac1.tv, tian_current(i(vprobe)))
let t0 = mag(t[0])
let tdb = db(t)
meas ac unity_hz when tdb=0
echo "loop_dc = $&t0"
echo "unity_hz = $&unity_hz"
.endc
.end
