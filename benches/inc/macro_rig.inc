* ------------------------------------------------------------------------------------------------
* macro_rig.inc  controller, macro, source cells and loads
* ------------------------------------------------------------------------------------------------

.include build/ctrl/antler_ctrl.spice
.include netlists/antler_buffer.sp

.param assist = {vdd <= 1.5 ? 1 : 0}

* ------------------------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------------------------

* macro periphery, array, controller and bench cells each have their own source
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdd}
vvddc vddc 0 {vdd}
vvddb vddb 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Source cells
* ------------------------------------------------------------------------------------------------

vs_assist s_assist 0 {assist*vdd}

xb_clk    s_clk    0 0 vddb vddb clk    sky130_fd_sc_hd__clkbuf_4
xb_rst_n  s_rst_n  0 0 vddb vddb rst_n  sky130_fd_sc_hd__buf_2
xb_cen    s_cen    0 0 vddb vddb cen    sky130_fd_sc_hd__buf_2
xb_wen    s_wen    0 0 vddb vddb wen    sky130_fd_sc_hd__buf_2
xb_assist s_assist 0 0 vddb vddb assist sky130_fd_sc_hd__buf_2
xb_a0     s_a0     0 0 vddb vddb a0     sky130_fd_sc_hd__buf_2
xb_a1     s_a1     0 0 vddb vddb a1     sky130_fd_sc_hd__buf_2
xb_a2     s_a2     0 0 vddb vddb a2     sky130_fd_sc_hd__buf_2
xb_a3     s_a3     0 0 vddb vddb a3     sky130_fd_sc_hd__buf_2
xb_d0     s_d0     0 0 vddb vddb d0     sky130_fd_sc_hd__buf_2
xb_d1     s_d1     0 0 vddb vddb d1     sky130_fd_sc_hd__buf_2
xb_d2     s_d2     0 0 vddb vddb d2     sky130_fd_sc_hd__buf_2
xb_d3     s_d3     0 0 vddb vddb d3     sky130_fd_sc_hd__buf_2
xb_d4     s_d4     0 0 vddb vddb d4     sky130_fd_sc_hd__buf_2
xb_d5     s_d5     0 0 vddb vddb d5     sky130_fd_sc_hd__buf_2
xb_d6     s_d6     0 0 vddb vddb d6     sky130_fd_sc_hd__buf_2
xb_d7     s_d7     0 0 vddb vddb d7     sky130_fd_sc_hd__buf_2
xb_d8     s_d8     0 0 vddb vddb d8     sky130_fd_sc_hd__buf_2
xb_d9     s_d9     0 0 vddb vddb d9     sky130_fd_sc_hd__buf_2
xb_d10    s_d10    0 0 vddb vddb d10    sky130_fd_sc_hd__buf_2
xb_d11    s_d11    0 0 vddb vddb d11    sky130_fd_sc_hd__buf_2
xb_d12    s_d12    0 0 vddb vddb d12    sky130_fd_sc_hd__buf_2
xb_d13    s_d13    0 0 vddb vddb d13    sky130_fd_sc_hd__buf_2
xb_d14    s_d14    0 0 vddb vddb d14    sky130_fd_sc_hd__buf_2
xb_d15    s_d15    0 0 vddb vddb d15    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------------------------
* Controller and macro
* ------------------------------------------------------------------------------------------------

xctrl clk rst_n cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ assist aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pre_n wle wde boost sae vddc 0 antler_ctrl

xm aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ pre_n wle wde boost sae
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vdda 0 antler_buffer

* ------------------------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------------------------

* Each DOUT sees a capture flop's D pin and 10 fF of wire. The flop is drawn as its D pin
* capacitance (1.7 fF, dfxtp_1 in the tt Liberty), because 16 whole flops with their clock held
* low added 14% to the run time of the macro at tt.
cl_0  dout0  0 11.7f
cl_1  dout1  0 11.7f
cl_2  dout2  0 11.7f
cl_3  dout3  0 11.7f
cl_4  dout4  0 11.7f
cl_5  dout5  0 11.7f
cl_6  dout6  0 11.7f
cl_7  dout7  0 11.7f
cl_8  dout8  0 11.7f
cl_9  dout9  0 11.7f
cl_10 dout10 0 11.7f
cl_11 dout11 0 11.7f
cl_12 dout12 0 11.7f
cl_13 dout13 0 11.7f
cl_14 dout14 0 11.7f
cl_15 dout15 0 11.7f
