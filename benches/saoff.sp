* ------------------------------------------------------------------------------------------------
* saoff.sp  sense amplifier input offset after either decision, untrimmed
* ------------------------------------------------------------------------------------------------

.include netlists/column.sp
.include netlists/array.sp

.param tedge = 100e-12

* access slots of the controller, 20 ns apart: PRE_N high from E0 to E3, SAE from E0.5 to E1.5
.param tfirst = 0.5e-9
.param tslot  = 20e-9
.param tphase = 5e-9
.param tread  = {tfirst + tslot}

* charge placed on one bitline, 1.0 to 1.6 ns after E0
.param tplace = 1.0e-9
.param tcharge = 0.5e-9
.param cbl_est = 42f
.param history = 0.3

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vvdda  vdda   0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Column with its 16 cells, every word line low
* ------------------------------------------------------------------------------------------------
xcol bl blb pre_n wde boost sae d dout vdd 0 column
xarr bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 bitcol

* ------------------------------------------------------------------------------------------------
* Bitline charge
* ------------------------------------------------------------------------------------------------
* Two reads follow one another in each trial. The first places a difference of 300 mV of the sign
* of vhist, which sets the previous decision, and the second places the trial difference vdiff.
* The bitlines are left floating by the column's precharge, and a current pulse draws charge from
* the one that must end lower, as a cell does. A difference of v volts draws v * cbl_est.
*
* The search reports the difference v(bl) - v(blb) measured at the rising edge of the SAE source,
* not v, so the calibration is exact whatever the bitline's capacitance. cbl_est is set just
* below that capacitance, so that the 3.75 mV interval in v is at most 3.75 mV on the bitlines:
* in the nominal ss_cold and tt runs, trials 3.75 mV apart in v gave bitline differences 3.51 and
* 3.65 mV apart (44.7 and 43.1 fF on each bitline). The measured difference also holds the
* precharge's release imbalance (BL 5.8 mV above BLB at ss_cold and 6.8 mV at tt, nominal), so
* the figure is the amplifier's own input offset.

vhist  hist  0 dc {-history}
vdiff  diff  0 dc 0
vfirst first 0 pwl(0 0 {tfirst+tplace} 0 {tfirst+tplace+tedge} 1 {tfirst+tplace+tcharge} 1 {tfirst+tplace+tcharge+tedge} 0)
vtrial trial 0 pwl(0 0 {tread+tplace} 0 {tread+tplace+tedge} 1 {tread+tplace+tcharge} 1 {tread+tplace+tcharge+tedge} 0)
bdraw_bl  bl  0 i = {cbl_est/tcharge} * (max(-v(hist), 0) * v(first) + max(-v(diff), 0) * v(trial))
bdraw_blb blb 0 i = {cbl_est/tcharge} * (max(v(hist), 0) * v(first) + max(v(diff), 0) * v(trial))

bbl_diff bl_diff 0 v = v(bl) - v(blb)

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then an output cell
* ------------------------------------------------------------------------------------------------
* Each line carries the other 15 columns (extracted column pins by charge on a 0 to 1.8 V step at
* tt: PRE_N 6.0 fF, SAE 24.9 fF, WDE 3.1 fF, BOOST 6.0 fF) and the floorplan's wire (27.3 fF, and
* 31 fF for PRE_N).
vpre_src pre_src 0 pwl(0 0
+ {tfirst}                 0      {tfirst+tedge}                 {vdd}
+ {tfirst+3*tphase}        {vdd}  {tfirst+3*tphase+tedge}        0
+ {tread}                  0      {tread+tedge}                  {vdd})
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 121f

vsae_src sae_src 0 pwl(0 0
+ {tfirst+0.5*tphase}      0      {tfirst+0.5*tphase+tedge}      {vdd}
+ {tfirst+1.5*tphase}      {vdd}  {tfirst+1.5*tphase+tedge}      0
+ {tread+0.5*tphase}       0      {tread+0.5*tphase+tedge}       {vdd}
+ {tread+1.5*tphase}       {vdd}  {tread+1.5*tphase+tedge}       0)
* SAE leaves the routed controller through a buf_16
xsae_buf sae_src 0 0 vbench vbench sae_a sky130_fd_sc_hd__buf_2
xsae_drv sae_a   0 0 vbench vbench sae sky130_fd_sc_hd__buf_16
csae sae 0 401f

* WDE, BOOST and D stay low through the search, so ideal sources hold them
vwde   wde   0 0
vboost boost 0 0
vd     d     0 0

* ------------------------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------------------------
* a flop's D pin (1.7 fF in the tt Liberty) and 10 fF of wire
cdout dout 0 11.7f

.save v(dout) v(vdd) v(bl_diff)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}
.csparam tsense = {tread + 0.5*tphase}
.csparam tjudge = {tread + 1.5*tphase + 1e-9}
.csparam tkept = {tfirst + 3*tphase - 1e-9}
.csparam history_level = {history}

* ------------------------------------------------------------------------------------------------
* Offset search, after a 0 and after a 1
* ------------------------------------------------------------------------------------------------
* DOUT is judged 1 ns after the second SAE pulse has ended, so the output latch must hold it, and
* the first read's decision is checked on DOUT just before its precharge. Four halvings of the
* 60 mV range leave a 3.75 mV interval, whose ends are both simulated, and the figure is the mean
* of the bitline differences measured at those two ends. The range sits below zero because the
* precharge releases BL about 6 mV above BLB, so the 300 searches of the CI run of a070105 ended
* between -22.5 and 0 mV of drawn charge. An offset beyond the range stops the run without a
* figure.
*
* The step is 40 ps. On the extraction with the low-threshold latch pair edited in, the row's 30
* samples at ff_hot, its worst corner, gave a sigma of 3.56 mV at 40 ps and 3.55 mV at 10 ps, with
* offset_mv within 0.1 mV in every sample and one of the 60 searches an interval apart. At ss_cold
* (charge scale 44 fF) 40, 20 and 10 ps put all 60 searches in the same interval. On the drawn
* low-threshold pair, 30 samples at sf_cold, its worst corner, gave 4.636 mV at 40 ps and at 10 ps,
* with every sample's two offsets within 0.01 mV.
.control
set bisect_source = vdiff
set bisect_lo = -0.04125
set bisect_hi = 0.01875
set bisect_steps = 4
let bisect_step_v = 40e-12 * step_factor
set bisect_tran = "$&bisect_step_v $&tjudge"
set bisect_tstop = "$&tjudge"
set bisect_node = dout
set bisect_supply = vdd
set bisect_fraction = 0.5
set bisect_gain = 1000
set bisect_ref = 0
set bisect_probe = bl_diff
set bisect_probe_at = "$&tsense"
set bisect_guard_node = dout
set bisect_guard_at = "$&tkept"

set bisect_guard_high = 0
set bisect_figure = offset_after_0_mv
.endc
.include benches/inc/bisect.sp

.control
alter vhist dc = $&history_level
set bisect_guard_high = 1
set bisect_figure = offset_after_1_mv
.endc
.include benches/inc/bisect.sp

.end
