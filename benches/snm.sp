* ------------------------------------------------------------------------------------------------
* snm.sp  read SNM butterfly of the accessed cell
* ------------------------------------------------------------------------------------------------

.include netlists/precharge.sp

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}
vss    vss    0 0

* ------------------------------------------------------------------------------------------------
* Precharge held on
* ------------------------------------------------------------------------------------------------
vpre   pre_src 0 0
xpreb  pre_src vss vss vbench vbench pre_buf sky130_fd_sc_hd__buf_2
xpred  pre_buf vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8
xpre   bl blb pre_n vdd precharge

* ------------------------------------------------------------------------------------------------
* Accessed cell
* ------------------------------------------------------------------------------------------------
* The word line sits at the array supply, as a selected row does in a read.
vwl   wl 0 {vdd}
xcell bl blb wl vdda vss bitcell

* One storage node is forced at a time through a switching resistor. The forcing source absorbs
* the half cell that drives that node, so the other node traces the transfer curve of the other
* half, disturbed by its own access device and bitline as in a read.
vsweep    sweep 0 0
eforce    force 0 sweep 0 {vdd}
rforce_qb force xcell.qb 1m
rforce_q  force xcell.q  1e15

* sweep step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
let sweep_step = 0.002 * step_factor
set wr_singlescale
set wr_vecnames

* half a: Q against forced QB
dc vsweep 0 1 $&sweep_step
let in_a  = v(xcell.qb)
let out_a = v(xcell.q)
set half_a = $curplot

* half b: QB against forced Q
alter rforce_qb = 1e15
alter rforce_q  = 1m
dc vsweep 0 1 $&sweep_step
let in_b  = v(xcell.q)
let out_b = v(xcell.qb)
let in_a  = {$half_a}.in_a
let out_a = {$half_a}.out_a

wrdata butterfly.dat in_a out_a in_b out_b
.endc

.end
