* ------------------------------------------------------------------------------------------------
* rowdec.sp  row decoder alone, every address in turn
* ------------------------------------------------------------------------------------------------

.include netlists/rowdec.sp

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Decoder and word-line loads
* ------------------------------------------------------------------------------------------------
xrow a0 a1 a2 a3 wle pre_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec

* Each word line carries its 16 extracted cells (1.84 fF each by the charge into WL on a 0 to 1.8 V
* step at tt) and the dummy column's 0.95 fF.
cwl0  wl0 0 30.4f
cwl1  wl1 0 30.4f
cwl2  wl2 0 30.4f
cwl3  wl3 0 30.4f
cwl4  wl4 0 30.4f
cwl5  wl5 0 30.4f
cwl6  wl6 0 30.4f
cwl7  wl7 0 30.4f
cwl8  wl8 0 30.4f
cwl9  wl9 0 30.4f
cwl10 wl10 0 30.4f
cwl11 wl11 0 30.4f
cwl12 wl12 0 30.4f
cwl13 wl13 0 30.4f
cwl14 wl14 0 30.4f
cwl15 wl15 0 30.4f

* ------------------------------------------------------------------------------------------------
* Address, PRE_N and WLE
* ------------------------------------------------------------------------------------------------
* One 10 ns slot an address, counting up from 0. As on a read, the address, PRE_N and WLE all
* move on the slot's first edge, which is the decoder's hardest case. Each line passes a buf_2 and
* then the controller's own output cell (dfrtp_2 outputs for the address, buf_8 for the enables)
* into the macro's wire.
va0_src  a0_src  0 pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
va1_src  a1_src  0 pulse(0 {vdd} 21n 100p 100p 19.9n 40n)
va2_src  a2_src  0 pulse(0 {vdd} 41n 100p 100p 39.9n 80n)
va3_src  a3_src  0 pulse(0 {vdd} 81n 100p 100p 79.9n 160n)
vpre_src pre_src 0 pulse(0 {vdd} 1n 100p 100p 7n 10n)
vwle_src wle_src 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)

xa0_buf  a0_src  0 0 vbench vbench a0    sky130_fd_sc_hd__buf_2
xa1_buf  a1_src  0 0 vbench vbench a1    sky130_fd_sc_hd__buf_2
xa2_buf  a2_src  0 0 vbench vbench a2    sky130_fd_sc_hd__buf_2
xa3_buf  a3_src  0 0 vbench vbench a3    sky130_fd_sc_hd__buf_2
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
xwle_buf wle_src 0 0 vbench vbench wle_a sky130_fd_sc_hd__buf_2
xwle_drv wle_a   0 0 vbench vbench wle   sky130_fd_sc_hd__buf_8

* macro wires (netlists/antler_buffer.sp)
ca0  a0    0 16.2f
ca1  a1    0 16.2f
ca2  a2    0 16.2f
ca3  a3    0 16.2f
cpre pre_n 0 31f
cwle wle   0 16.2f

* ------------------------------------------------------------------------------------------------
* Run and table for scripts/rowdec_lines.py
* ------------------------------------------------------------------------------------------------
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
let tran_step = 50e-12 * step_factor
tran $&tran_step 160n
set wr_singlescale
set wr_vecnames
wrdata rowdec_lines.dat v(vdd) v(wle) v(a0) v(a1) v(a2) v(a3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc

.end
