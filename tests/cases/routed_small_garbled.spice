* routed_small_garbled.spice  routed_small.spice with a transistor line
.subckt routed_small CLK Q A0 A1 VPWR VGND
xclkbuf_0_CLK CLK VGND VGND VPWR VPWR clknet_0_CLK sky130_fd_sc_hd__clkbuf_4
xclkload0 clknet_0_CLK VGND VGND VPWR VPWR xclkload0_Y_open sky130_fd_sc_hd__clkinv_1
x_12_ A0 A1 VGND VGND VPWR VPWR net1 sky130_fd_sc_hd__nand2_1
xQ__DFF_PN0_ clknet_0_CLK net1 A1 VGND VGND VPWR VPWR q_inner
+ sky130_fd_sc_hd__dfrtp_1
mwire5 q_inner Q VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends routed_small
