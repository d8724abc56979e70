* column_bisect_two_writes.sp  behavioural cell written twice, each write with its own need
.param wl_rise = 0
.param need_first = 1.07
.param need_second = 0.9
.param first_lost = 5e-9
.param first_high = 1
vsup vdda 0 1.4
.param first_level = {1.4 + wl_rise > need_first ? 1.4 * first_high : 1.4 * (1 - first_high)}
bfirst first 0 v = (time < {first_lost}) ? {first_level} : 0
rfirst first 0 1k
bsecond second 0 v = {1.4 + wl_rise > need_second ? 1.4 : 0}
rsecond second 0 1k
.control
set bisect_param = wl_rise
set bisect_lo = -1.0
set bisect_hi = 0.2
set bisect_steps = 8
set bisect_tran = "0.1n 2n"
set bisect_tstop = 2e-9
set bisect_node = second
set bisect_also_node = first
set bisect_also_at = 1e-9
set bisect_also_high = 1
set bisect_supply = vdda
set bisect_fraction = 0.5
set bisect_figure = write_margin_mv
set bisect_gain = -1000
set bisect_ref = 0
set bisect_bound
.endc
.include benches/inc/bisect.sp
.end
