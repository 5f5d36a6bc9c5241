darkread: dark reads of two rows with every draw
* ==============================================================================
* darkread.sp  dark-read spread of a two-row image
* ==============================================================================
* The offset bench with read rows that keep their mismatch draws, so the mean
* of the two rows carries the column's offset and half the pixels' own
* spread, as a user sees it in a two-row dark image.
.param reads = 2

.subckt readrow fd col sel rst_n vdda vss
xpix fd col sel rst_n vdda vss pixel3t
.ends readrow

.include bench/offset_body.sp
.end
