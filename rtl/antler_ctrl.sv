// ------------------------------------------------------------------------------------------------
// antler_ctrl.sv  four-phase access sequencer for antler_buffer
// ------------------------------------------------------------------------------------------------

module antler_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        ASSIST,
  output logic [3:0]  A_Q,
  output logic [15:0] D_Q,
  output logic        PRE_N,
  output logic        WLE,
  output logic        WDE,
  output logic        BOOST,
  output logic        SAE
);

  // ----------------------------------------------------------------------------------------------
  // Phase ring
  // ----------------------------------------------------------------------------------------------

  // One-hot phase ring, reset to the last phase so that the first rising edge after reset is E0
  // of an access slot. Each phase is a flop output, because a decoded counter put a wide gate
  // ahead of the 20 address and data loads and missed setup at ss, 1.4 V, -40 C.
  logic [3:0] phase;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) phase <= 4'b1000;
    else        phase <= {phase[2:0], phase[3]};

  logic e0, e1, e2, e3;
  assign e0 = phase[3];
  assign e1 = phase[0];
  assign e2 = phase[1];
  assign e3 = phase[2];

  logic read_request, write_request;
  assign read_request  = e0 && !CEN &&  WEN;
  assign write_request = e0 && !CEN && !WEN;

  // ----------------------------------------------------------------------------------------------
  // Address and data registers
  // ----------------------------------------------------------------------------------------------

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)                              A_Q <= '0;
    else if (read_request || write_request)  A_Q <= A;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)             D_Q <= '0;
    else if (write_request) D_Q <= D;

  // ----------------------------------------------------------------------------------------------
  // Rising-edge state
  // ----------------------------------------------------------------------------------------------

  logic access_q, read_q, write_q, write_line_q, boost_q;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      access_q     <= 1'b0;
      read_q       <= 1'b0;
      write_q      <= 1'b0;
      write_line_q <= 1'b0;
      boost_q      <= 1'b0;
    end else if (e0) begin
      access_q     <= read_request || write_request;
      read_q       <= read_request;
      write_q      <= write_request;
      write_line_q <= write_request;
    end else if (e1) begin
      boost_q      <= write_q && ASSIST;
    end else if (e2) begin
      write_line_q <= 1'b0;
    end else if (e3) begin
      access_q     <= 1'b0;
      read_q       <= 1'b0;
      write_q      <= 1'b0;
      boost_q      <= 1'b0;
    end

  // ----------------------------------------------------------------------------------------------
  // Falling-edge state
  // ----------------------------------------------------------------------------------------------

  // Both flops follow their rising-edge partner half a cycle late, from E0.5 to E3.5. The word
  // line and sense enable are formed from one flop of each edge, and every output edge comes
  // from exactly one input change of its gate, so no output can glitch.
  logic sense_q, write_open_q;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      sense_q      <= 1'b0;
      write_open_q <= 1'b0;
    end else begin
      sense_q      <= read_q;
      write_open_q <= write_q;
    end

  // ----------------------------------------------------------------------------------------------
  // Macro control lines
  // ----------------------------------------------------------------------------------------------

  assign PRE_N = access_q;
  assign WDE   = write_q;
  assign BOOST = boost_q;
  assign SAE   = read_q && sense_q;
  assign WLE   = (read_q && !sense_q) || (write_line_q && write_open_q);

endmodule
