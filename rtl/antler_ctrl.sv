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

  // One-hot ring, reset to the phase before E0 so that the first rising edge after reset is E0 of
  // an access slot. That phase is held inverted in waiting_n, so that every flop resets to 0: the
  // library's only set-type flop took 2.7 ns from clock to output at ss, 1.4 V, -40 C.
  logic [2:0] phase;
  logic       waiting_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      phase     <= 3'b000;
      waiting_n <= 1'b0;
    end else begin
      phase     <= {phase[1:0], !waiting_n};
      waiting_n <= !phase[2];
    end

  logic e0, e1, e2, e3;
  assign e0 = !waiting_n;
  assign e1 = phase[0];
  assign e2 = phase[1];
  assign e3 = phase[2];

  logic read_request, write_request;
  assign read_request  = !CEN &&  WEN;
  assign write_request = !CEN && !WEN;

  // ----------------------------------------------------------------------------------------------
  // Address and data registers
  // ----------------------------------------------------------------------------------------------

  // Loaded at every E0, idle slots too, so that the load enable of the 20 flops is the phase flop
  // itself and not a gate of the request inputs. No row opens without WLE, and the write drivers
  // ignore D_Q while WDE is low.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      A_Q <= '0;
      D_Q <= '0;
    end else if (e0) begin
      A_Q <= A;
      D_Q <= D;
    end

  // ----------------------------------------------------------------------------------------------
  // Rising-edge state
  // ----------------------------------------------------------------------------------------------

  // PRE_N, WDE and BOOST leave straight from their flops. read_q is high for the phase after E0,
  // write_line_q for the two phases after E0.
  logic read_q, write_line_q;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      PRE_N        <= 1'b0;
      WDE          <= 1'b0;
      BOOST        <= 1'b0;
      read_q       <= 1'b0;
      write_line_q <= 1'b0;
    end else begin
      PRE_N        <= e0 ? !CEN          : PRE_N && !e3;
      WDE          <= e0 ? write_request : WDE && !e3;
      BOOST        <= e1 ? WDE && ASSIST : BOOST && !e3;
      read_q       <= e0 && read_request;
      write_line_q <= e0 ? write_request : write_line_q && !e2;
    end

  // ----------------------------------------------------------------------------------------------
  // Falling-edge state
  // ----------------------------------------------------------------------------------------------

  // The falling-edge flops take read_q and write_line_q from copies without reset, because a
  // reset flop's clock-to-output (1.3 ns against 0.96 ns at ss, 1.4 V, -40 C) left the half-phase
  // transfer without its setup time. The copies clear on a rising edge in reset.
  logic read_launch_q, write_launch_q;

  always_ff @(posedge CLK) begin
    read_launch_q  <= RST_N && e0 && read_request;
    write_launch_q <= RST_N && (e0 ? write_request : write_launch_q && !e2);
  end

  // Each falling-edge flop follows its copy half a phase late. SAE is sense_q itself, high from
  // E0.5 to E1.5, and the output latch of each column holds DOUT after it falls.
  logic sense_q, write_open_q;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      sense_q      <= 1'b0;
      write_open_q <= 1'b0;
    end else begin
      sense_q      <= read_launch_q;
      write_open_q <= write_launch_q;
    end

  // ----------------------------------------------------------------------------------------------
  // Word line and sense enable
  // ----------------------------------------------------------------------------------------------

  // A read opens the row from E0 to E1, past SAE, and a write from E0.5 to E2, half a phase after
  // its address is registered. Every edge of WLE comes from one input change of its gate, and the
  // edge at E0.5 is a rising one, the fast direction of the gate.
  assign SAE = sense_q;
  assign WLE = read_q || (write_line_q && write_open_q);

endmodule
