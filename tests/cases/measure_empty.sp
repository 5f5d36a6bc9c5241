measure_empty: slope of a swing with no span must fail
* ==============================================================================
* measure_empty.sp  garbled input for the transfer measurement
* ==============================================================================
.include ../../bench/measure.sp
rdummy n 0 1
vdummy n 0 0

.control
op
compose x values 0.5 0.5 0.5
compose y values 0.8 0.8 0.8
let s = lsq_slope(x, y)
echo "flat_slope = $&s"
.endc
.end
