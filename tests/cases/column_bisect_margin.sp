* column_bisect_margin.sp  behavioural cell that writes above a set word-line level
.param wl_rise = 0
.param need = 1.07
vsup vdda 0 1.4
bjudge qb 0 v = {1.4 + wl_rise > need ? 1.4 : 0}
rjudge qb 0 1k
.control
set bisect_param = wl_rise
set bisect_lo = -1.0
set bisect_hi = 0.2
set bisect_steps = 8
set bisect_tran = "0.1n 2n"
set bisect_tstop = 2e-9
set bisect_node = qb
set bisect_supply = vdda
set bisect_fraction = 0.5
set bisect_figure = write_margin_mv
set bisect_gain = -1000
set bisect_ref = 0
set bisect_bound
.endc
.include benches/inc/bisect.sp
.end
