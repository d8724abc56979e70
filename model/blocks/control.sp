* ------------------------------------------------------------------------------------------------
* control.sp  controller and decoder edges of one read
* ------------------------------------------------------------------------------------------------

.include build/ctrl/antler_ctrl.spice

vvdd  vdd  0 {vdd}
vvddc vddc 0 {vdd}
vvddb vddb 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Sources: reset, then a read of row 10 at the first rising edge, E0 at 10 ns
* ------------------------------------------------------------------------------------------------
vs_clk   s_clk   0 pulse(0 {vdd} 4.85n 300p 300p 2.2n 5n)
vs_rst_n s_rst_n 0 pwl(0 0 7.35n 0 7.65n {vdd})
vs_low   s_low   0 0
vs_high  s_high  0 {vdd}

xb_clk    s_clk   0 0 vddb vddb clk    sky130_fd_sc_hd__clkbuf_4
xb_rst_n  s_rst_n 0 0 vddb vddb rst_n  sky130_fd_sc_hd__buf_2
xb_cen    s_low   0 0 vddb vddb cen    sky130_fd_sc_hd__buf_2
xb_wen    s_high  0 0 vddb vddb wen    sky130_fd_sc_hd__buf_2
xb_low    s_low   0 0 vddb vddb low    sky130_fd_sc_hd__buf_2
xb_high   s_high  0 0 vddb vddb high   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------------------------
* Controller and row decoder
* ------------------------------------------------------------------------------------------------
xctrl clk rst_n cen wen low high low high
+ low low low low low low low low low low low low low low low low
+ low aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pre_n wle wde boost sae vddc 0 antler_ctrl

xrow aq0 aq1 aq2 aq3 wle pre_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec

* ------------------------------------------------------------------------------------------------
* Loads of the 16 columns and the array
* ------------------------------------------------------------------------------------------------
* Extracted column pins by charge on a 0 to 1.8 V step at tt (PRE_N 6.0 fF, WDE 3.1 fF, BOOST
* 6.0 fF, SAE 24.9 fF, D 7.1 fF) for 16 columns with the floorplan's wire (netlists/antler_buffer.sp),
* and each word line with its 16 extracted cells (1.84 fF each) and the dummy column's 0.95 fF.
cpre   pre_n 0 127f
cwde   wde   0 77f
cboost boost 0 123f
csae   sae   0 426f
cdq0  dq0 0 19.9f
cdq1  dq1 0 12.4f
cdq2  dq2 0 19.9f
cdq3  dq3 0 12.4f
cdq4  dq4 0 19.9f
cdq5  dq5 0 12.4f
cdq6  dq6 0 19.9f
cdq7  dq7 0 12.4f
cdq8  dq8 0 19.9f
cdq9  dq9 0 12.4f
cdq10 dq10 0 19.9f
cdq11 dq11 0 12.4f
cdq12 dq12 0 19.9f
cdq13 dq13 0 12.4f
cdq14 dq14 0 19.9f
cdq15 dq15 0 12.4f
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

.save v(vdd) v(clk) v(wl10) v(sae)

* ------------------------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------------------------
.control
set num_threads=1
option klu
tran 20p 16n
let sentinel = -1e30
let half = v(vdd)[0] / 2
let t_edge = sentinel
let t_fall = sentinel
let t_wl = sentinel
let t_sae = sentinel
meas tran t_edge when v(clk)=$&half rise=2
meas tran t_fall when v(clk)=$&half fall=2
meas tran t_wl   when v(wl10)=$&half rise=1
meas tran t_sae  when v(sae)=$&half rise=1
let bad = (t_edge = sentinel) + (t_fall = sentinel) + (t_wl = sentinel) + (t_sae = sentinel)
if bad gt 0
  echo "control: a measure failed"
  quit 1
end
let half_ns = (t_fall - t_edge) * 1e9
let wl_ns   = (t_wl - t_edge) * 1e9
let sae_ns  = (t_sae - t_fall) * 1e9
echo "block_half_ns = $&half_ns"
echo "block_wl_ns = $&wl_ns"
echo "block_sae_ns = $&sae_ns"
quit 0
.endc
