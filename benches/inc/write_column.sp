* ------------------------------------------------------------------------------------------------
* write_column.sp  one column writing 0 into row 0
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
* Column and its 16 cells
* ------------------------------------------------------------------------------------------------
xcol bl blb pre_n wde boost sae d dout vdd 0 column
xarr bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 bitcol

* Every cell starts at 1 (Q high on BL), the value that a negative BL attacks. The level is
* fixed because .ic takes no expression here, and each latch goes to its rail at the first step.
.ic v(xarr.xrow0.q)=1.2  v(xarr.xrow0.qb)=0  v(xarr.xrow1.q)=1.2  v(xarr.xrow1.qb)=0
.ic v(xarr.xrow2.q)=1.2  v(xarr.xrow2.qb)=0  v(xarr.xrow3.q)=1.2  v(xarr.xrow3.qb)=0
.ic v(xarr.xrow4.q)=1.2  v(xarr.xrow4.qb)=0  v(xarr.xrow5.q)=1.2  v(xarr.xrow5.qb)=0
.ic v(xarr.xrow6.q)=1.2  v(xarr.xrow6.qb)=0  v(xarr.xrow7.q)=1.2  v(xarr.xrow7.qb)=0
.ic v(xarr.xrow8.q)=1.2  v(xarr.xrow8.qb)=0  v(xarr.xrow9.q)=1.2  v(xarr.xrow9.qb)=0
.ic v(xarr.xrow10.q)=1.2 v(xarr.xrow10.qb)=0 v(xarr.xrow11.q)=1.2 v(xarr.xrow11.qb)=0
.ic v(xarr.xrow12.q)=1.2 v(xarr.xrow12.qb)=0 v(xarr.xrow13.q)=1.2 v(xarr.xrow13.qb)=0
.ic v(xarr.xrow14.q)=1.2 v(xarr.xrow14.qb)=0 v(xarr.xrow15.q)=1.2 v(xarr.xrow15.qb)=0

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then the controller's buf_8
* ------------------------------------------------------------------------------------------------
* Each line carries the other 15 columns and 7 fF of wire along 16 columns. The column pin
* capacitances come from the charge into each pin of the extracted column on a 0 to 1.8 V step
* at tt: PRE_N 6.0 fF, WDE 3.1 fF, BOOST 6.0 fF and SAE 24.9 fF.
vpre_src pre_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0)
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 97f

vwde_src wde_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0)
xwde_buf wde_src 0 0 vbench vbench wde_a sky130_fd_sc_hd__buf_2
xwde_drv wde_a   0 0 vbench vbench wde sky130_fd_sc_hd__buf_8
cwde wde 0 54f

* BOOST fires at E1 only with the ASSIST pin high
vbst_src bst_src 0 pwl(0 0 {tstart+5e-9} 0 {tstart+5e-9+tedge} {vdd*assist} {tstart+15e-9} {vdd*assist} {tstart+15e-9+tedge} 0)
xbst_buf bst_src 0 0 vbench vbench bst_a sky130_fd_sc_hd__buf_2
xbst_drv bst_a   0 0 vbench vbench boost sky130_fd_sc_hd__buf_8
cbst boost 0 97f

* SAE and the data (0) stay put through a write, so ideal sources hold them
vsae sae 0 0
vd   d   0 0

* ------------------------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------------------------
* a flop's D pin (1.7 fF in the tt Liberty) and 10 fF of wire
cdout dout 0 11.7f
