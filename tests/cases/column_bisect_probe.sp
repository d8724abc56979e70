* column_bisect_probe.sp  behavioural comparator seen through a scaled probe, with a guard
.param threshold = 0.0123
.param share = 0.4
.param guard_level = 1.2
.param drift = 0
vsup vdd 0 1.2
vsource source 0 dc 0
bseen seen 0 v = {share} * v(source) + {drift} * time
bjudge judge 0 v = {share} * v(source) > {threshold} ? 1.2 : 0
rjudge judge 0 1k
vguard guard 0 pwl(0 0 0.5n 0 0.6n {guard_level})
.control
set bisect_source = vsource
set bisect_lo = -0.1
set bisect_hi = 0.1
set bisect_steps = 10
set bisect_tran = "0.1n 2n"
set bisect_tstop = 2e-9
set bisect_node = judge
set bisect_supply = vdd
set bisect_fraction = 0.5
set bisect_figure = offset_mv
set bisect_gain = 1000
set bisect_ref = 0
set bisect_probe = seen
set bisect_probe_at = 1.5e-9
set bisect_guard_node = guard
set bisect_guard_at = 1e-9
set bisect_guard_high = 1
.endc
.include benches/inc/bisect.sp
.end
