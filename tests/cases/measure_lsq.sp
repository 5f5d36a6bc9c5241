measure_lsq: slope and INL on lines with a known answer
* ==============================================================================
* measure_lsq.sp  known-answer cases for the transfer measurement
* ==============================================================================
.include ../../bench/measure.sp
rdummy n 0 1
vdummy n 0 0

.control
op

* straight line, slope 1.6
compose x values 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9
let y = 1.6*x + 0.1
let s = lsq_slope(x, y)
echo "line_slope = $&s"

* same line, reversed order
compose xr values 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1
let yr = 1.6*xr + 0.1
let s = lsq_slope(xr, yr)
echo "line_slope_reversed = $&s"

* one point 8 mV off, first and then last
compose y1 values 0.268 0.42 0.58 0.74 0.9 1.06 1.22 1.38 1.54
let i1 = inl_pct(x, y1, 0.8)
echo "inl_first = $&i1"
compose y9 values 0.26 0.42 0.58 0.74 0.9 1.06 1.22 1.38 1.548
let i9 = inl_pct(x, y9, 0.8)
echo "inl_last = $&i9"
.endc
.end
