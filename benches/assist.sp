* ------------------------------------------------------------------------------------------------
* assist.sp  NBL depth, WL - BL and unselected cells
* ------------------------------------------------------------------------------------------------

* a 0 into row 0 and then a 1, so that the kick reaches BL and then BLB, with the unselected rows
* holding both values
.param assist           = {vdd <= 1.5 ? 1 : 0}
.param data             = 0
.param unselected_mixed = 1
.include benches/inc/write_column.sp
.include benches/inc/word_lines_decoder.sp

.save v(wl0) v(bl) v(blb) v(xcol.xwd_nbl)
.save v(xarr.xrow1.q)  v(xarr.xrow1.qb)  v(xarr.xrow2.q)  v(xarr.xrow2.qb)  v(xarr.xrow3.q)  v(xarr.xrow3.qb)
.save v(xarr.xrow4.q)  v(xarr.xrow4.qb)  v(xarr.xrow5.q)  v(xarr.xrow5.qb)  v(xarr.xrow6.q)  v(xarr.xrow6.qb)
.save v(xarr.xrow7.q)  v(xarr.xrow7.qb)  v(xarr.xrow8.q)  v(xarr.xrow8.qb)  v(xarr.xrow9.q)  v(xarr.xrow9.qb)
.save v(xarr.xrow10.q) v(xarr.xrow10.qb) v(xarr.xrow11.q) v(xarr.xrow11.qb) v(xarr.xrow12.q) v(xarr.xrow12.qb)
.save v(xarr.xrow13.q) v(xarr.xrow13.qb) v(xarr.xrow14.q) v(xarr.xrow14.qb) v(xarr.xrow15.q) v(xarr.xrow15.qb)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

* both writes and the precharge after each
.control
option klu
let tran_step = 20e-12 * step_factor
tran $&tran_step 39n
.endc
.include benches/inc/assist_measure.sp

.end
