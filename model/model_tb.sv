// ------------------------------------------------------------------------------------------------
// model_tb.sv  one read access of the model behind the controller
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps
`include "corner_parameters.svh"

module model_tb;

  localparam real PHASE_NS = 5.0;

  logic        clk = 1'b0, rst_n = 1'b0, cen = 1'b1, wen = 1'b1;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic        assist;
  real         vdd = `MODEL_VDD;

  logic [3:0]  a_q;
  logic [15:0] d_q, dout;
  logic        pre_n, wle, wde, boost, sae;
  integer      errors = 0;
  real         t_edge, t_dout;

  assign assist = (vdd <= 1.5);

  antler_ctrl ctrl (
    .CLK(clk), .RST_N(rst_n), .CEN(cen), .WEN(wen), .A(a), .D(d), .ASSIST(assist),
    .A_Q(a_q), .D_Q(d_q), .PRE_N(pre_n), .WLE(wle), .WDE(wde), .BOOST(boost), .SAE(sae)
  );

  antler_buffer_model #(`MODEL_PARAMETERS) macro (
    .VDD(vdd), .PRE_N(pre_n), .WLE(wle), .WDE(wde), .BOOST(boost), .SAE(sae),
    .A_Q(a_q), .D_Q(d_q), .DOUT(dout)
  );

  always #(PHASE_NS / 2) clk = ~clk;

  // ----------------------------------------------------------------------------------------------
  // Accesses: each starts on a falling edge, half a phase ahead of its E0, and ends on the falling
  // edge after E3
  // ----------------------------------------------------------------------------------------------

  task automatic access(input logic write, input logic [3:0] row, input logic [15:0] word);
    cen = 1'b0;
    wen = !write;
    a   = row;
    d   = word;
    @(posedge clk);
    t_edge = $realtime;
    #1 cen = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
  endtask

  task automatic check(input logic [15:0] expected);
    if (dout !== expected) begin
      errors++;
      $display("model_tb: read %h, expected %h", dout, expected);
    end
  endtask

  always @(dout) t_dout = $realtime;

  // Word line at 50% to a bitline split, by bisection of the model's own swing
  function automatic real bitline_split_ns(input real split);
    real low, high, middle;
    low  = 0.0;
    high = 0.001;
    while (macro.bitline_dv(high) < split) begin
      if (high > 1.0e3) return -1.0;
      high = 2.0 * high;
    end
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (macro.bitline_dv(middle) < split) low = middle;
      else                                   high = middle;
    end
    return high;
  endfunction

  initial begin
    // the first rising edge after reset is E0 of a slot
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    access(1'b1, 4'd5,  16'haaaa);
    access(1'b1, 4'd10, 16'h5555);
    access(1'b0, 4'd5,  16'h0000);
    check(16'haaaa);
    access(1'b0, 4'd10, 16'h0000);
    check(16'h5555);
    $display("model_read_access_ns = %0.4f", t_dout - t_edge);
    $display("model_nbl_v = %0.4f", macro.v_bitline_min);
    if (bitline_split_ns(`MODEL_BITLINE_LOW * vdd) > 0.0)
      $display("model_bitline_low_ns = %0.6f", bitline_split_ns(`MODEL_BITLINE_LOW * vdd));
    if (bitline_split_ns(`MODEL_BITLINE_HIGH * vdd) > 0.0)
      $display("model_bitline_high_ns = %0.6f", bitline_split_ns(`MODEL_BITLINE_HIGH * vdd));
    $display("model_violations = %0d", macro.violations);
    $display("model_errors = %0d", errors + macro.violations);
    $finish;
  end

endmodule
