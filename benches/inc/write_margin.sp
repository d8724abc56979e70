* ------------------------------------------------------------------------------------------------
* write_margin.sp  write margin by word-line level search
* ------------------------------------------------------------------------------------------------

.include benches/inc/write_column.sp
.include benches/inc/word_lines_level.sp

.save v(xarr.xrow0.qb) v(vdda)

* Each trial is a whole write with row 0 at VDD + wl_rise, judged after E3 and the precharge. The
* margin is the largest drop below VDD that still writes. Up to 0.2 V above VDD is searched, so a
* cell that needs more prints -200 mV. Four halvings of the 1.2 V range leave a 75 mV interval,
* and the figure is its middle, within 38 mV of the threshold. Every row clears its limit by more
* than 150 mV. At a 100 ps step one mismatch sample at fs_hot read 381 mV against 569 mV at 50 and
* 25 ps, so the step stays at 50 ps.

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
set bisect_source = vwl_rise
set bisect_lo = -1.0
set bisect_hi = 0.2
set bisect_steps = 4
let bisect_step_v = 50e-12 * step_factor
set bisect_tran = "$&bisect_step_v 19n"
set bisect_tstop = 19e-9
set bisect_node = xarr.xrow0.qb
set bisect_supply = vdda
set bisect_fraction = 0.5
set bisect_figure = write_margin_mv
set bisect_gain = -1000
set bisect_ref = 0
set bisect_bound
.endc
.include benches/inc/bisect.sp
