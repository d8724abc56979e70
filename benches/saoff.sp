* ------------------------------------------------------------------------------------------------
* saoff.sp  sense amplifier input offset, untrimmed
* ------------------------------------------------------------------------------------------------

.include netlists/column.sp
.include netlists/array.sp

.param tedge  = 100e-12
.param vcm    = {vdd - 0.1}
.param preset = -0.1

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
* Bitline sources
* ------------------------------------------------------------------------------------------------
* Each bitline is set through 2 kohm around VDD - 0.1 V. The first SAE cycle reads a -100 mV
* preset, so DOUT starts at 0, and the second reads the trial difference. Each SAE pulse lasts
* 3 ns or more, as in a read, because near the threshold the latch resolves slowly and a short
* pulse would measure its speed and keep the preset. The gap between the pulses is kept at 4 ns:
* with 2.5 ns the latch had not reset at ss_cold and the nominal offset read 50 mV.
* The trial difference is the DC value of vdiff, so that the search sets it in place, and it
* enters each bitline through a gate that ramps with the preset's edge.
vbl_base  bl_base  0 pwl(0 {vcm+preset/2} 7e-9 {vcm+preset/2} {7e-9+tedge} {vcm})
vblb_base blb_base 0 pwl(0 {vcm-preset/2} 7e-9 {vcm-preset/2} {7e-9+tedge} {vcm})
vdiff     diff     0 dc 0
vgate     gate     0 pwl(0 0 7e-9 0 {7e-9+tedge} 1)
bbl  bl_src  bl_base  v = 0.5 * v(diff) * v(gate)
bblb blb_src blb_base v = -0.5 * v(diff) * v(gate)
rbl  bl_src  bl  2k
rblb blb_src blb 2k

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then the controller's buf_8
* ------------------------------------------------------------------------------------------------
* Each line carries the other 15 columns and 7 fF of wire (extracted column pins by charge on a
* 0 to 1.8 V step at tt: PRE_N 6.0 fF, SAE 24.9 fF, WDE 3.1 fF, BOOST 6.0 fF).
vpre_src pre_src 0 pwl(0 0 1e-9 0 {1e-9+tedge} {vdd})
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 97f

vsae_src sae_src 0 pwl(0 0 3e-9 0 {3e-9+tedge} {vdd} 6e-9 {vdd} {6e-9+tedge} 0 10e-9 0 {10e-9+tedge} {vdd} 14e-9 {vdd} {14e-9+tedge} 0)
xsae_buf sae_src 0 0 vbench vbench sae_a sky130_fd_sc_hd__buf_2
xsae_drv sae_a   0 0 vbench vbench sae sky130_fd_sc_hd__buf_8
csae sae 0 381f

* WDE, BOOST and D stay low through the search, so ideal sources hold them
vwde   wde   0 0
vboost boost 0 0
vd     d     0 0

* ------------------------------------------------------------------------------------------------
* DOUT load
* ------------------------------------------------------------------------------------------------
* a flop's D pin (1.7 fF in the tt Liberty) and 10 fF of wire
cdout dout 0 11.7f

.save v(dout) v(vdd)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

* ------------------------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------------------------
* DOUT is judged after the second SAE edge has fallen, so the output latch must hold it. Five
* halvings of the 120 mV range leave a 3.75 mV interval, and the figure is its middle. Its rounding
* adds 1.2 mV2 to the variance of the offset, which changes a sigma of 5 mV by 0.12 mV. The step is
* 20 ps: at 40 ps the samples with large offsets read up to 4 mV larger, and the sigma of 30 samples
* at ff_hot was 9.23 mV against 8.38 mV at 20 ps and 8.44 mV at 10 ps.
.control
set bisect_source = vdiff
set bisect_lo = -0.06
set bisect_hi = 0.06
set bisect_steps = 5
let bisect_step_v = 20e-12 * step_factor
set bisect_tran = "$&bisect_step_v 15e-9"
set bisect_tstop = 15e-9
set bisect_node = dout
set bisect_supply = vdd
set bisect_fraction = 0.5
set bisect_figure = offset_mv
set bisect_gain = 1000
set bisect_ref = 0
.endc
.include benches/inc/bisect.sp

.end
