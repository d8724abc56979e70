// routed_small.v  hand-written routed netlist for the instance check

module routed_other (A,
    Y);
 input A;
 output Y;

 sky130_fd_sc_hd__inv_1 _1_ (.A(A),
    .Y(Y));
endmodule

module routed_small (CLK,
    Q,
    A);
 input CLK;
 output Q;
 input [1:0] A;

 wire net1;
 wire clknet_0_CLK;
 wire \q$inner ;

 /* clock tree with its load cell */
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_0_CLK));
 sky130_fd_sc_hd__nand2_1 _12_ (.A(A[0]),
    .B(A[1]),
    .Y(net1));
 sky130_fd_sc_hd__dfrtp_1 \Q$_DFF_PN0_  (.D(net1),
    .Q(\q$inner ),
    .RESET_B(A[1]),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__buf_16 wire5 (.A(\q$inner ),
    .X(Q));
endmodule
