// ------------------------------------------------------------------------------------------------
// ctrl_tb.sv  edge-table and reset check of antler_ctrl
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

  localparam realtime PERIOD = 5.0;
  localparam realtime SLOT   = 4 * PERIOD;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        CEN = 1'b1;
  logic        WEN = 1'b1;
  logic [3:0]  A = 4'h0;
  logic [15:0] D = 16'h0000;
  logic        ASSIST = 1'b0;
  logic [3:0]  A_Q;
  logic [15:0] D_Q;
  logic        PRE_N, WLE, WDE, BOOST, SAE;

  antler_ctrl dut (.*);

  // Rising edges at 2.5 ns + k * 5 ns
  always #(PERIOD / 2) CLK = ~CLK;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ----------------------------------------------------------------------------------------------
  // Edge recorder
  // ----------------------------------------------------------------------------------------------

  // Every value change of a control line is logged as 2 * time_ps + value, so a zero-width
  // glitch shows up as an extra pair of entries at one time step.
  longint pre_n_edges[$], wle_edges[$], wde_edges[$], boost_edges[$], sae_edges[$];
  bit     recording = 1'b0;

  function automatic longint stamp(input logic value);
    return 2 * longint'($realtime * 1000.0) + ((value === 1'b1) ? 1 : 0);
  endfunction

  always @(PRE_N) if (recording) pre_n_edges.push_back(stamp(PRE_N));
  always @(WLE)   if (recording) wle_edges.push_back(stamp(WLE));
  always @(WDE)   if (recording) wde_edges.push_back(stamp(WDE));
  always @(BOOST) if (recording) boost_edges.push_back(stamp(BOOST));
  always @(SAE)   if (recording) sae_edges.push_back(stamp(SAE));

  longint edges[$];

  function automatic string describe();
    string text;
    text = "";
    foreach (edges[i]) text = {text, $sformatf(" %0.3f:%0d", (edges[i] / 2) / 1000.0, edges[i] % 2)};
    if (text == "") text = " none";
    return text;
  endfunction

  function automatic longint expected(input realtime at, input logic value);
    return 2 * longint'(at * 1000.0) + value;
  endfunction

  // Expected pulse: rises at t0 + rise, falls at t0 + fall, or no edge at all when rise < 0.
  typedef enum int {LINE_PRE_N, LINE_WLE, LINE_WDE, LINE_BOOST, LINE_SAE} line_t;

  task automatic check_pulse(input line_t line, input realtime t0, input realtime rise,
                             input realtime fall);
    bit ok;
    string want, name;
    case (line)
      LINE_PRE_N: begin edges = pre_n_edges; name = "PRE_N"; end
      LINE_WLE:   begin edges = wle_edges;   name = "WLE";   end
      LINE_WDE:   begin edges = wde_edges;   name = "WDE";   end
      LINE_BOOST: begin edges = boost_edges; name = "BOOST"; end
      default:    begin edges = sae_edges;   name = "SAE";   end
    endcase
    if (rise < 0) begin
      ok = (edges.size() == 0);
      want = "none";
    end else begin
      ok = (edges.size() == 2) && (edges[0] == expected(t0 + rise, 1'b1))
           && (edges[1] == expected(t0 + fall, 1'b0));
      want = $sformatf("rise at %0.3f and fall at %0.3f", t0 + rise, t0 + fall);
    end
    check(ok, $sformatf("%s edges%s, expected %s", name, describe(), want));
  endtask

  task automatic clear_edges();
    pre_n_edges.delete();
    wle_edges.delete();
    wde_edges.delete();
    boost_edges.delete();
    sae_edges.delete();
  endtask

  // ----------------------------------------------------------------------------------------------
  // Access slot
  // ----------------------------------------------------------------------------------------------

  realtime next_e0;

  // Presents a request 1 ns before E0 and withdraws it 1 ns after, then checks the slot's edges.
  task automatic access(input bit enable, input bit write, input bit assist,
                        input logic [3:0] address, input logic [15:0] data);
    realtime t0 = next_e0;

    #(t0 - 1.0 - $realtime);
    CEN    = !enable;
    WEN    = !write;
    A      = address;
    D      = data;
    ASSIST = assist;
    recording = 1'b1;

    #2.0;
    CEN = 1'b1;
    WEN = 1'b1;
    A   = ~address;
    D   = ~data;
    check(A_Q === address, $sformatf("A_Q %h after E0", A_Q));
    check(D_Q === data, $sformatf("D_Q %h after E0", D_Q));

    // Stop 1 ns before the next E0, after E3.5
    #(t0 + SLOT - 1.0 - $realtime);
    recording = 1'b0;
    if (!enable) begin
      check_pulse(LINE_PRE_N,  t0, -1, -1);
      check_pulse(LINE_WLE,    t0, -1, -1);
      check_pulse(LINE_WDE,    t0, -1, -1);
      check_pulse(LINE_BOOST,  t0, -1, -1);
      check_pulse(LINE_SAE,    t0, -1, -1);
    end else if (write) begin
      check_pulse(LINE_PRE_N,  t0, 0.0, 15.0);
      check_pulse(LINE_WLE,    t0, 2.5, 10.0);
      check_pulse(LINE_WDE,    t0, 0.0, 15.0);
      if (assist) check_pulse(LINE_BOOST,  t0, 5.0, 15.0);
      else        check_pulse(LINE_BOOST,  t0, -1, -1);
      check_pulse(LINE_SAE,    t0, -1, -1);
    end else begin
      check_pulse(LINE_PRE_N,  t0, 0.0, 15.0);
      check_pulse(LINE_WLE,    t0, 0.0, 5.0);
      check_pulse(LINE_WDE,    t0, -1, -1);
      check_pulse(LINE_BOOST,  t0, -1, -1);
      check_pulse(LINE_SAE,    t0, 2.5, 7.5);
    end
    clear_edges();
    check(A_Q === address && D_Q === data, $sformatf("A_Q %h and D_Q %h held to E3", A_Q, D_Q));
    next_e0 = t0 + SLOT;
  endtask

  task automatic check_idle(input string when);
    // Reduction XOR is X when any bit is X or Z
    check((^{A_Q, D_Q, PRE_N, WLE, WDE, BOOST, SAE}) !== 1'bx,
          $sformatf("outputs known %s: %b", when, {A_Q, D_Q, PRE_N, WLE, WDE, BOOST, SAE}));
    check({PRE_N, WLE, WDE, BOOST, SAE} === 5'b00000,
          $sformatf("idle levels %s: PRE_N WLE WDE BOOST SAE = %b", when,
                    {PRE_N, WLE, WDE, BOOST, SAE}));
    check({A_Q, D_Q} === 20'h0, $sformatf("A_Q and D_Q cleared %s", when));
  endtask

  // ----------------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------------

  initial begin
    // Power-up reset across two clock edges, released between edges
    #0.2;
    RST_N = 1'b0;
    #0.8;
    check_idle("in reset");
    #10.0;
    check_idle("at reset release");
    RST_N = 1'b1;
    next_e0 = 12.5;

    access(1, 0, 0, 4'h9, 16'h0000);
    access(1, 1, 1, 4'h5, 16'hA5C3);
    access(1, 1, 0, 4'hA, 16'h3C5A);
    access(0, 1, 1, 4'h3, 16'hFFFF);
    access(1, 0, 1, 4'h5, 16'h1111);

    // Asynchronous reset in the middle of an assisted write, after BOOST has risen
    fork
      access(1, 1, 1, 4'hF, 16'hBEEF);
    join_none
    #(next_e0 + 6.0 - $realtime);
    check(BOOST === 1'b1 && WDE === 1'b1 && WLE === 1'b1, "write under way before reset");
    disable fork;
    recording = 1'b0;
    RST_N = 1'b0;
    #0.1;
    check_idle("after reset during a write");
    clear_edges();

    // Release between edges; the next rising edge must be E0 again
    #(next_e0 + 14.0 - $realtime);
    RST_N = 1'b1;
    next_e0 = next_e0 + 15.0;
    access(1, 0, 0, 4'hF, 16'h0000);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "antler_ctrl edge table check failed");
    $finish;
  end

endmodule
