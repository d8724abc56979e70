* ------------------------------------------------------------------------------------------------
* bitline.sp  bitline swing of one read
* ------------------------------------------------------------------------------------------------

.include netlists/array.sp

vvdd   vdd    0 {vdd}
vvdda  vdda   0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Column and its 16 cells, row 10 read
* ------------------------------------------------------------------------------------------------
xcol bl blb pre_n wde boost sae d dout vdd 0 column
xarr bl blb 0 0 0 0 0 0 0 0 0 0 wl10 0 0 0 0 0 vdda 0 bitcol

* Row 10 holds 1 (Q high on BL), so BLB falls; the other cells hold 0 and leak onto BL
.ic v(xarr.xrow10.q)=1.2 v(xarr.xrow10.qb)=0
.ic v(xarr.xrow0.q)=0  v(xarr.xrow0.qb)=1.2  v(xarr.xrow1.q)=0  v(xarr.xrow1.qb)=1.2
.ic v(xarr.xrow2.q)=0  v(xarr.xrow2.qb)=1.2  v(xarr.xrow3.q)=0  v(xarr.xrow3.qb)=1.2
.ic v(xarr.xrow4.q)=0  v(xarr.xrow4.qb)=1.2  v(xarr.xrow5.q)=0  v(xarr.xrow5.qb)=1.2
.ic v(xarr.xrow6.q)=0  v(xarr.xrow6.qb)=1.2  v(xarr.xrow7.q)=0  v(xarr.xrow7.qb)=1.2
.ic v(xarr.xrow8.q)=0  v(xarr.xrow8.qb)=1.2  v(xarr.xrow9.q)=0  v(xarr.xrow9.qb)=1.2
.ic v(xarr.xrow11.q)=0 v(xarr.xrow11.qb)=1.2 v(xarr.xrow12.q)=0 v(xarr.xrow12.qb)=1.2
.ic v(xarr.xrow13.q)=0 v(xarr.xrow13.qb)=1.2 v(xarr.xrow14.q)=0 v(xarr.xrow14.qb)=1.2
.ic v(xarr.xrow15.q)=0 v(xarr.xrow15.qb)=1.2

* ------------------------------------------------------------------------------------------------
* Precharge off at 1 ns, word line from the decoder's driver at 1.3 ns, sense enable held low
* ------------------------------------------------------------------------------------------------
vpre_src pre_src 0 pwl(0 0 1n 0 1.1n {vdd})
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 121f

* The driver's input falls to open the word line, which carries the other 15 cells of its row
vwl_src wl_src 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0)
xwl_drv wl_src wl10 vdd 0 rowdec_driver
cwl wl10 0 28.6f

vidle_src idle_src 0 0
xsae_buf idle_src 0 0 vbench vbench sae_a sky130_fd_sc_hd__buf_2
xsae_drv sae_a    0 0 vbench vbench sae sky130_fd_sc_hd__buf_8
csae sae 0 401f
xwde_buf idle_src 0 0 vbench vbench wde_a sky130_fd_sc_hd__buf_2
xwde_drv wde_a    0 0 vbench vbench wde sky130_fd_sc_hd__buf_8
cwde wde 0 74f
xbst_buf idle_src 0 0 vbench vbench bst_a sky130_fd_sc_hd__buf_2
xbst_drv bst_a    0 0 vbench vbench boost sky130_fd_sc_hd__buf_8
cbst boost 0 117f
xd_buf   idle_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
cdout dout 0 11.7f

.save v(vdd) v(wl10) v(bl) v(blb)

* ------------------------------------------------------------------------------------------------
* Swing: dv = VDD (1 - exp(-(t - t_wl - T_BL) / TAU_BL)) through its 10% and 50% points
* ------------------------------------------------------------------------------------------------
.control
set num_threads=1
option klu
tran 10p 8n
let sentinel = -1e30
let supply = v(vdd)[0]
let half = supply / 2
let dv = v(bl) - v(blb)
let t_wl = sentinel
let t_10 = sentinel
let t_50 = sentinel
meas tran t_wl when v(wl10)=$&half rise=1
let level_10 = 0.1 * supply
let level_50 = 0.5 * supply
meas tran t_10 when dv=$&level_10 rise=1
meas tran t_50 when dv=$&level_50 rise=1
let bad = (t_wl = sentinel) + (t_10 = sentinel) + (t_50 = sentinel)
if bad gt 0
  echo "bitline: a measure failed"
  quit 1
end
let tau = (t_50 - t_10) / (ln(2) - ln(1 / 0.9))
let start = t_10 - tau * ln(1 / 0.9) - t_wl
let tau_ns = tau * 1e9
let start_ns = start * 1e9
echo "block_tau_bl_ns = $&tau_ns"
echo "block_t_bl_ns = $&start_ns"
quit 0
.endc
