measure_cds: CDS-weighted integral of RC noise
* ==============================================================================
* measure_cds.sp  known-answer case for the CDS noise weighting
* ==============================================================================
* White noise through 10 kohm and 1 pF (tau 10 ns) sampled twice 2 us apart:
* the difference has a variance of 2 kT/C.
.include ../../bench/measure.sp
.option sparse
.temp 27
vin in 0 dc 0 ac 1
r1  in out 10k
c1  out 0 1p

.control
noise v(out) vin dec 50 1 1e6
setplot previous
let part = integ(onoise_spectrum^2*cds_weight(frequency, 2e-6))
let plo  = part[length(part)-1]
set low_v2 = "$&plo"
noise v(out) vin lin 2000 1e6 101e6
setplot previous
let part = integ(onoise_spectrum^2*cds_weight(frequency, 2e-6))
let pmid = part[length(part)-1]
set mid_v2 = "$&pmid"
noise v(out) vin dec 50 101e6 100e9
setplot previous
let part  = integ(2*onoise_spectrum^2)
let total = $low_v2 + $mid_v2 + part[length(part)-1]
let ratio = total/(2*1.380649e-23*300.15/1e-12)
echo "cds_ktc_ratio = $&ratio"
let w1 = cds_weight(125e3, 2e-6)
let w2 = cds_weight(250e3, 2e-6)
let w3 = cds_weight(500e3, 2e-6)
echo "weight_125k = $&w1"
echo "weight_250k = $&w2"
echo "weight_500k = $&w3"
.endc
.end
