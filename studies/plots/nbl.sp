* ------------------------------------------------------------------------------------------------
* nbl.sp  negative-bitline write of row 0, for the datasheet
* ------------------------------------------------------------------------------------------------

* the first of the rig's two writes, a 0 into row 0
.param assist           = {vdd <= 1.5 ? 1 : 0}
.param data             = 0
.param unselected_mixed = 0
.include benches/inc/write_column.sp
.include benches/inc/word_lines_decoder.sp

.save v(bl) v(boost) v(wl0) v(xarr.xrow0.q) v(xarr.xrow0.qb)

* the write and the precharge after it, as in the assist bench
.control
tran 10p 19n

let bl    = v(bl)
let boost = v(boost)
let wl    = v(wl0)
let q     = v(xarr.xrow0.q)
let qb    = v(xarr.xrow0.qb)
set wr_singlescale
set wr_vecnames
wrdata nbl.dat bl boost wl q qb
.endc

.end
