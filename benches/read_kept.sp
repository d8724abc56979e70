* ------------------------------------------------------------------------------------------------
* read_kept.sp  accessed cells through a read with the sense amplifier firing
* ------------------------------------------------------------------------------------------------

.include netlists/column.sp
.include netlists/array.sp

.param tstart = 1e-9
.param tedge  = 100e-12

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vvdda  vdda   0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Two columns and their cells, read together
* ------------------------------------------------------------------------------------------------
* Row 0 holds 1 in column 0 (Q high, BL0 stays high) and 0 in column 1 (QB high, BLB1 stays
* high), so one read puts the kickback on each side of the column. Every other row holds the
* opposite value, whose leakage pulls the high bitline down with the kickback.
xcol0 bl0 blb0 pre_n wde boost sae d dout0 vdd 0 column
xcol1 bl1 blb1 pre_n wde boost sae d dout1 vdd 0 column
xarr0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 bitcol
xarr1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 bitcol

* The level is fixed because .ic takes no expression here, and each latch goes to its rail at the
* first step.
.ic v(xarr0.xrow0.q)=1.2  v(xarr0.xrow0.qb)=0    v(xarr1.xrow0.q)=0    v(xarr1.xrow0.qb)=1.2
.ic v(xarr0.xrow1.q)=0    v(xarr0.xrow1.qb)=1.2  v(xarr1.xrow1.q)=1.2  v(xarr1.xrow1.qb)=0
.ic v(xarr0.xrow2.q)=0    v(xarr0.xrow2.qb)=1.2  v(xarr1.xrow2.q)=1.2  v(xarr1.xrow2.qb)=0
.ic v(xarr0.xrow3.q)=0    v(xarr0.xrow3.qb)=1.2  v(xarr1.xrow3.q)=1.2  v(xarr1.xrow3.qb)=0
.ic v(xarr0.xrow4.q)=0    v(xarr0.xrow4.qb)=1.2  v(xarr1.xrow4.q)=1.2  v(xarr1.xrow4.qb)=0
.ic v(xarr0.xrow5.q)=0    v(xarr0.xrow5.qb)=1.2  v(xarr1.xrow5.q)=1.2  v(xarr1.xrow5.qb)=0
.ic v(xarr0.xrow6.q)=0    v(xarr0.xrow6.qb)=1.2  v(xarr1.xrow6.q)=1.2  v(xarr1.xrow6.qb)=0
.ic v(xarr0.xrow7.q)=0    v(xarr0.xrow7.qb)=1.2  v(xarr1.xrow7.q)=1.2  v(xarr1.xrow7.qb)=0
.ic v(xarr0.xrow8.q)=0    v(xarr0.xrow8.qb)=1.2  v(xarr1.xrow8.q)=1.2  v(xarr1.xrow8.qb)=0
.ic v(xarr0.xrow9.q)=0    v(xarr0.xrow9.qb)=1.2  v(xarr1.xrow9.q)=1.2  v(xarr1.xrow9.qb)=0
.ic v(xarr0.xrow10.q)=0   v(xarr0.xrow10.qb)=1.2 v(xarr1.xrow10.q)=1.2 v(xarr1.xrow10.qb)=0
.ic v(xarr0.xrow11.q)=0   v(xarr0.xrow11.qb)=1.2 v(xarr1.xrow11.q)=1.2 v(xarr1.xrow11.qb)=0
.ic v(xarr0.xrow12.q)=0   v(xarr0.xrow12.qb)=1.2 v(xarr1.xrow12.q)=1.2 v(xarr1.xrow12.qb)=0
.ic v(xarr0.xrow13.q)=0   v(xarr0.xrow13.qb)=1.2 v(xarr1.xrow13.q)=1.2 v(xarr1.xrow13.qb)=0
.ic v(xarr0.xrow14.q)=0   v(xarr0.xrow14.qb)=1.2 v(xarr1.xrow14.q)=1.2 v(xarr1.xrow14.qb)=0
.ic v(xarr0.xrow15.q)=0   v(xarr0.xrow15.qb)=1.2 v(xarr1.xrow15.q)=1.2 v(xarr1.xrow15.qb)=0

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then the controller's buf_8
* ------------------------------------------------------------------------------------------------
* The read slot of the controller, E0 at tstart: precharge off from E0 to E3, WLE from E0 to E1,
* SAE from E0.5 to E1.5. Each line carries the other 14 columns (extracted column pins by charge on
* a 0 to 1.8 V step at tt: PRE_N 6.0 fF, SAE 24.9 fF) and the floorplan's wire (27.3 fF, and
* 31 fF for PRE_N).
vpre_src pre_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0)
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 115f

vsae_src sae_src 0 pwl(0 0 {tstart+2.5e-9} 0 {tstart+2.5e-9+tedge} {vdd} {tstart+7.5e-9} {vdd} {tstart+7.5e-9+tedge} 0)
xsae_buf sae_src 0 0 vbench vbench sae_a sky130_fd_sc_hd__buf_2
xsae_drv sae_a   0 0 vbench vbench sae sky130_fd_sc_hd__buf_8
csae sae 0 376f

* WDE, BOOST and D stay low through a read, so ideal sources hold them
vwde   wde   0 0
vboost boost 0 0
vd     d     0 0

* ------------------------------------------------------------------------------------------------
* Row decoder, address 0
* ------------------------------------------------------------------------------------------------
* The decoder takes PRE_N and WLE as in the macro, so row 0 opens two gates after E0 and closes
* after E1. Every word line carries the other 14 cells of its row (1.84 fF each for the extracted
* cell, by the same charge method) and the dummy column's 0.95 fF.
va_src a_src 0 0
xa0_buf a_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xa1_buf a_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xa2_buf a_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xa3_buf a_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2

vwle_src wle_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+5e-9} {vdd} {tstart+5e-9+tedge} 0)
xwle_buf wle_src 0 0 vbench vbench wle_a sky130_fd_sc_hd__buf_2
xwle_drv wle_a   0 0 vbench vbench wle sky130_fd_sc_hd__buf_8

xdec a0 a1 a2 a3 wle pre_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

cwl0  wl0 0 26.7f
cwl1  wl1 0 26.7f
cwl2  wl2 0 26.7f
cwl3  wl3 0 26.7f
cwl4  wl4 0 26.7f
cwl5  wl5 0 26.7f
cwl6  wl6 0 26.7f
cwl7  wl7 0 26.7f
cwl8  wl8 0 26.7f
cwl9  wl9 0 26.7f
cwl10 wl10 0 26.7f
cwl11 wl11 0 26.7f
cwl12 wl12 0 26.7f
cwl13 wl13 0 26.7f
cwl14 wl14 0 26.7f
cwl15 wl15 0 26.7f

* ------------------------------------------------------------------------------------------------
* DOUT loads
* ------------------------------------------------------------------------------------------------
* a flop's D pin (1.7 fF in the tt Liberty) and 10 fF of wire
cdout0 dout0 0 11.7f
cdout1 dout1 0 11.7f

.save v(vdd) v(wl0) v(bl0) v(blb1)
.save v(xarr0.xrow0.q) v(xarr0.xrow0.qb) v(xarr1.xrow0.q) v(xarr1.xrow0.qb)

* Time step, scaled by step_scale for the convergence check. At 20 ps the nominal run at sf,
* 1.95 V, 125 C gave kick_depth_v and q_min_v within 0.03 mV of a 5 ps run, in a quarter of the time.
.param step_scale = 1
.csparam step_factor = {step_scale}

* ------------------------------------------------------------------------------------------------
* Read and the precharge after it
* ------------------------------------------------------------------------------------------------
* The cells are judged at E3 + 4 ns, once the precharge has restored both bitlines, with their
* stored difference above VDD/2.
.control
option klu
let tran_step = 20e-12 * step_factor
tran $&tran_step 20n

set kept_word_line = wl0
set kept_supply = vdd
set kept_margin = 0.5
set kept_high = ( xarr0.xrow0.q xarr1.xrow0.qb )
set kept_low = ( xarr0.xrow0.qb xarr1.xrow0.q )
set kept_bitline = ( bl0 blb1 )
.endc
.include benches/inc/read_kept_measure.sp

.end
