// ------------------------------------------------------------------------------------------------
// ctrl_reset_tb.sv  antler_ctrl outputs known after reset
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam realtime PERIOD   = 5.0;
  localparam realtime HALF     = PERIOD / 2;
  localparam int      EPISODES = 16;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        CEN, WEN, ASSIST;
  logic [3:0]  A;
  logic [15:0] D;
  logic [3:0]  A_Q;
  logic [15:0] D_Q;
  logic        PRE_N, WLE, WDE, BOOST, SAE;

  antler_ctrl dut (.*);

  always #(HALF) CLK = ~CLK;

  integer seed = 303;

  // ----------------------------------------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------------------------------------

  // Bits 24 to 21 are A_Q, 20 to 5 D_Q, then PRE_N, WLE, WDE, BOOST and SAE.
  bit        watching = 1'b0;
  bit [24:0] seen_unknown = '0;

  function automatic string output_name(input int bit_index);
    if (bit_index >= 21) return $sformatf("A_Q[%0d]", bit_index - 21);
    if (bit_index >= 5)  return $sformatf("D_Q[%0d]", bit_index - 5);
    case (bit_index)
      4:       return "PRE_N";
      3:       return "WLE";
      2:       return "WDE";
      1:       return "BOOST";
      default: return "SAE";
    endcase
  endfunction

  task automatic look();
    logic [24:0] outputs;
    outputs = {A_Q, D_Q, PRE_N, WLE, WDE, BOOST, SAE};
    for (int bit_index = 0; bit_index < 25; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !seen_unknown[bit_index]) begin
        seen_unknown[bit_index] = 1'b1;
        $display("UNKNOWN %s is %b at %0.3f ns, after reset", output_name(bit_index),
                 outputs[bit_index], $realtime);
      end
  endtask

  always @(A_Q, D_Q, PRE_N, WLE, WDE, BOOST, SAE) if (watching) look();

  always @(CLK) begin
    #(HALF / 2);
    if (watching) look();
  end

  // ----------------------------------------------------------------------------------------------
  // Inputs
  // ----------------------------------------------------------------------------------------------

  task automatic unknown_inputs();
    CEN    = 1'bx;
    WEN    = 1'bx;
    ASSIST = 1'bx;
    A      = 'x;
    D      = 'x;
  endtask

  task automatic random_inputs();
    CEN    = $random(seed);
    WEN    = $random(seed);
    ASSIST = $random(seed);
    A      = $random(seed);
    D      = $random(seed);
  endtask

  // Inputs change 1 ns after a clock edge, so no change coincides with an edge
  task automatic run_halves(input int count, input bit unknown);
    repeat (count) begin
      @(CLK);
      #1.0;
      if (unknown) unknown_inputs();
      else         random_inputs();
    end
  endtask

  // Reset asserted and released at random points between edges
  task automatic reset_episode(input int unknown_halves, input int random_halves);
    @(CLK);
    #(0.2 + ({$random(seed)} % 2000) / 1000.0);
    watching = 1'b0;
    RST_N    = 1'b0;
    unknown_inputs();
    run_halves(unknown_halves, 1'b1);
    run_halves(random_halves, 1'b0);
    @(CLK);
    #(0.2 + ({$random(seed)} % 2000) / 1000.0);
    RST_N    = 1'b1;
    watching = 1'b1;
    look();
  endtask

  // ----------------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------------

  initial begin
    unknown_inputs();

    // Power-up reset with the inputs unknown for two cycles, then random
    #0.3;
    RST_N = 1'b0;
    run_halves(4, 1'b1);
    run_halves(2, 1'b0);
    #0.7;
    RST_N    = 1'b1;
    watching = 1'b1;
    look();
    run_halves(240, 1'b0);

    // Resets that land anywhere in an access slot
    repeat (EPISODES) begin
      reset_episode(1 + {$random(seed)} % 3, 1 + {$random(seed)} % 3);
      run_halves(8 + {$random(seed)} % 40, 1'b0);
    end

    run_halves(80, 1'b0);
    $display("reset_unknowns = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
