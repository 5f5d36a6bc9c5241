offset: column offset from dark reads of two rows without pixel mismatch
* ==============================================================================
* offset.sp  column offset at the CDS output, read rows without draws
* ==============================================================================
* The column offset is what every pixel of the column shares. The two read
* rows are copies of the drawn pixel whose devices take no mismatch draw
* (build/bench/pixel3t_ref.sp, made from the pixel's extraction), so the
* figure is the column's own spread: sink, clamp, core, injection row and the
* fifteen drawn load rows keep their draws, as do the other columns of the
* array. The pixels' own spread is the pixel fixed-pattern noise, judged by
* the pixel_fpn bench.
*
* One read of row a gives the figure. Both rows are copies without draws, so
* a second read adds nothing of the column's own: over 10 samples at tt the
* mean of two rows gave 0.509 mV and row a alone 0.521 mV.
.param reads = 1
.include build/bench/pixel3t_ref.sp

.subckt readrow fd col sel rst_n vdda vss
xpix fd col sel rst_n vdda vss pixel3t_ref
.ends readrow

.include bench/offset_body.sp
.end
