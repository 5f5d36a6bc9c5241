rout: output resistance of the pixel follower with the sink, mid-swing
* ==============================================================================
* rout.sp  pixel follower output resistance at mid-swing
* ==============================================================================
.include bench/models.sp

vdda   vdda 0 {vdd}
vfd    fd   0 {vdd-0.4}
vsel0  sel0 0 {vdd}
vrst0  rst0 0 {vdd}
.include bench/pixelcol.sp
icol   0 col dc 0 ac 1

.control
set noaskquit
ac lin 1 1e5 1e5
let r = mag(v(col))
echo "point rout $&r"
.endc
.end
