* ------------------------------------------------------------------------------------------------
* write_column.sp  one column writing row 0 twice, each value once
* ------------------------------------------------------------------------------------------------

.include netlists/column.sp
.include netlists/array.sp

.param tstart = 1e-9
.param tedge  = 100e-12
.param tslot  = 20e-9

* Row 0 is written with data in the first slot and with its inverse in the second, so each
* write flips the cell. The deck sets data (0 or 1) and unselected_mixed: with 0 every other
* row holds the value that row 0 starts with, with 1 the odd rows hold Q high and the even rows
* Q low, so that one write attacks each half through its own bitline.
.param q_start  = {1 - data}
.param q_odd    = {unselected_mixed ? 1 : 1 - data}
.param q_even   = {unselected_mixed ? 0 : 1 - data}

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vvdda  vdda   0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Column and its 16 cells
* ------------------------------------------------------------------------------------------------
xcol bl blb pre_n wde boost sae d dout vdd 0 column
xarr bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 bitcol

* Each latch goes to its rail at the first step, so 1.2 V serves every supply
.ic v(xarr.xrow0.q)={1.2*q_start}   v(xarr.xrow0.qb)={1.2*(1-q_start)}
.ic v(xarr.xrow1.q)={1.2*q_odd}     v(xarr.xrow1.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow2.q)={1.2*q_even}    v(xarr.xrow2.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow3.q)={1.2*q_odd}     v(xarr.xrow3.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow4.q)={1.2*q_even}    v(xarr.xrow4.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow5.q)={1.2*q_odd}     v(xarr.xrow5.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow6.q)={1.2*q_even}    v(xarr.xrow6.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow7.q)={1.2*q_odd}     v(xarr.xrow7.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow8.q)={1.2*q_even}    v(xarr.xrow8.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow9.q)={1.2*q_odd}     v(xarr.xrow9.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow10.q)={1.2*q_even}   v(xarr.xrow10.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow11.q)={1.2*q_odd}    v(xarr.xrow11.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow12.q)={1.2*q_even}   v(xarr.xrow12.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow13.q)={1.2*q_odd}    v(xarr.xrow13.qb)={1.2*(1-q_odd)}
.ic v(xarr.xrow14.q)={1.2*q_even}   v(xarr.xrow14.qb)={1.2*(1-q_even)}
.ic v(xarr.xrow15.q)={1.2*q_odd}    v(xarr.xrow15.qb)={1.2*(1-q_odd)}

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then the routed controller's driver
* ------------------------------------------------------------------------------------------------
* Each line carries the other 15 columns and the floorplan's wire (182 um, 27.3 fF, and 207 um,
* 31 fF, for PRE_N, netlists/antler_buffer.sp). The column pin
* capacitances come from the charge into each pin of the extracted column on a 0 to 1.8 V step
* at tt: PRE_N 6.0 fF, WDE 3.1 fF, BOOST 6.0 fF and SAE 24.9 fF. The routed controller drives
* WDE and BOOST from buf_4 cells and PRE_N straight from a dfrtp_2, whose output stage is about
* that of a buf_2.
vpre_src pre_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0
+ {tslot+tstart} 0 {tslot+tstart+tedge} {vdd} {tslot+tstart+15e-9} {vdd} {tslot+tstart+15e-9+tedge} 0)
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
cpre pre_n 0 121f

vwde_src wde_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0
+ {tslot+tstart} 0 {tslot+tstart+tedge} {vdd} {tslot+tstart+15e-9} {vdd} {tslot+tstart+15e-9+tedge} 0)
xwde_buf wde_src 0 0 vbench vbench wde_a sky130_fd_sc_hd__buf_2
xwde_drv wde_a   0 0 vbench vbench wde sky130_fd_sc_hd__buf_4
cwde wde 0 74f

* BOOST fires at E1 of each slot only with the ASSIST pin high
vbst_src bst_src 0 pwl(0 0 {tstart+5e-9} 0 {tstart+5e-9+tedge} {vdd*assist} {tstart+15e-9} {vdd*assist} {tstart+15e-9+tedge} 0
+ {tslot+tstart+5e-9} 0 {tslot+tstart+5e-9+tedge} {vdd*assist} {tslot+tstart+15e-9} {vdd*assist} {tslot+tstart+15e-9+tedge} 0)
xbst_buf bst_src 0 0 vbench vbench bst_a sky130_fd_sc_hd__buf_2
xbst_drv bst_a   0 0 vbench vbench boost sky130_fd_sc_hd__buf_4
cbst boost 0 117f

* SAE stays low and D changes only between the slots, so ideal sources hold them
vsae sae 0 0
vd   d   0 pwl(0 {vdd*data} {tslot-1e-9} {vdd*data} {tslot-1e-9+tedge} {vdd*(1-data)})

* ------------------------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------------------------
* a flop's D pin (1.7 fF in the tt Liberty) and 10 fF of wire
cdout dout 0 11.7f
