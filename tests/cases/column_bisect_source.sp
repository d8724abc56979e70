* column_bisect_source.sp  behavioural comparator whose trial input is a DC source
.param threshold = 0.0123
vsup vdd 0 1.2
vprobe probe 0 dc 0
bjudge judge 0 v = v(probe) > {threshold} ? 1.2 : 0
rjudge judge 0 1k
.control
set bisect_source = vprobe
set bisect_lo = -0.05
set bisect_hi = 0.05
set bisect_steps = 10
set bisect_tran = "0.1n 2n"
set bisect_tstop = 2e-9
set bisect_node = judge
set bisect_supply = vdd
set bisect_fraction = 0.5
set bisect_figure = offset_mv
set bisect_gain = 1000
set bisect_ref = 0
.endc
.include benches/inc/bisect.sp
.end
