* ------------------------------------------------------------------------------------------------
* column_nbl.sp  extracted column writing 0 into loaded bitlines
* ------------------------------------------------------------------------------------------------

.include netlists/column.sp

.param assist = {vdd <= 1.5 ? 1 : 0}
.param tstart = 1e-9
.param tedge  = 100e-12

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Column and its bitlines, 16 cells each
* ------------------------------------------------------------------------------------------------
xcol bl blb pre_n wde boost sae d dout vdd 0 column
cbl  bl  0 80f
cblb blb 0 80f

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then the controller's buf_8
* ------------------------------------------------------------------------------------------------
* Precharge ends as WDE rises, and BOOST follows 5 ns later when the ASSIST pin is high.
vpre_src pre_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0)
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 97f

vwde_src wde_src 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+15e-9} {vdd} {tstart+15e-9+tedge} 0)
xwde_buf wde_src 0 0 vbench vbench wde_a sky130_fd_sc_hd__buf_2
xwde_drv wde_a   0 0 vbench vbench wde sky130_fd_sc_hd__buf_8
cwde wde 0 54f

vbst_src bst_src 0 pwl(0 0 {tstart+5e-9} 0 {tstart+5e-9+tedge} {vdd*assist} {tstart+15e-9} {vdd*assist} {tstart+15e-9+tedge} 0)
xbst_buf bst_src 0 0 vbench vbench bst_a sky130_fd_sc_hd__buf_2
xbst_drv bst_a   0 0 vbench vbench boost sky130_fd_sc_hd__buf_8
cbst boost 0 97f

vsae_src sae_src 0 0
xsae_buf sae_src 0 0 vbench vbench sae_a sky130_fd_sc_hd__buf_2
xsae_drv sae_a   0 0 vbench vbench sae sky130_fd_sc_hd__buf_8
csae sae 0 381f

* data 0
vd_src d_src 0 0
xd_buf d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2

cdout dout 0 10f

.save v(bl)

* ------------------------------------------------------------------------------------------------
* Write and measure
* ------------------------------------------------------------------------------------------------

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
let tran_step = 10e-12 * step_factor
tran $&tran_step 16n
let bl_sentinel = -1e30
let bl_lowest = bl_sentinel
let bl_lowest = vecmin(v(bl))
if bl_lowest = bl_sentinel
  echo "column_nbl: no BL waveform, no figure"
  quit 1
end
echo "bl_min_v = $&bl_lowest"
.endc

.end
