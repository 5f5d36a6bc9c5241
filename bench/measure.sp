* ==============================================================================
* measure.sp  measurement functions shared by the benches
* ==============================================================================
.control

* Tian probe, voltage and current return ratios to loop gain
define tian_current(ireturn) -ireturn/(1 + ireturn)
define tian_loop(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* CDS transfer of a sample pair tcds apart
define cds_weight(f, tcds) 4*sin(pi*f*tcds)^2

* least-squares line, INL as a share of a full-scale input span
define lsq_slope(x, y) (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)^2)
define lsq_offset(x, y) mean(y) - lsq_slope(x, y)*mean(x)
define inl_pct(x, y, span) 100*vecmax(abs(y - lsq_slope(x, y)*x - lsq_offset(x, y)))/(lsq_slope(x, y)*span)

.endc
