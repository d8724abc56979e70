// ------------------------------------------------------------------------------------------------
// ctrl_model_tb.sv  antler_ctrl against the macro model, self-checking
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Without MODEL_CORNER the model keeps its typed defaults (antler_buffer_model.sv). They are round
// figures, not any corner's block runs, and their read settles 3.8 ns after E0 at 1.4 V and 1.8 V
// alike, about the typical corner's access. The model bench compiles this bench with MODEL_CORNER
// and its corner_parameters.svh on the include path, so that the model runs on that corner's
// fitted block figures at the corner's supply.
`ifdef MODEL_CORNER
`include "corner_parameters.svh"
`endif

// ------------------------------------------------------------------------------------------------
// Controller and model at one supply
// ------------------------------------------------------------------------------------------------

module ctrl_model_run #(
  parameter real SUPPLY      = 1.8,
  parameter bit  ASSIST_USED = 1'b0,
  parameter int  SEED        = 1
) (
  input logic CLK
);

  localparam realtime PERIOD       = 5.0;
  localparam realtime HALF         = PERIOD / 2;
  localparam realtime SLOT         = 4 * PERIOD;
  localparam realtime ACCESS_LIMIT = 8.0;
  localparam realtime SETTLE_SLACK = 0.1;

  typedef enum int {IDLE, READ, WRITE} kind_t;

  logic        RST_N;
  logic        CEN    = 1'b1;
  logic        WEN    = 1'b1;
  logic        ASSIST = 1'b0;
  logic [3:0]  A      = 4'h0;
  logic [15:0] D      = 16'h0000;
  logic [3:0]  A_Q;
  logic [15:0] D_Q, DOUT;
  logic        PRE_N, WLE, WDE, BOOST, SAE;

  antler_ctrl ctrl (
    .CLK, .RST_N, .CEN, .WEN, .A, .D, .ASSIST,
    .A_Q, .D_Q, .PRE_N, .WLE, .WDE, .BOOST, .SAE
  );

  real vdd = SUPPLY;

`ifdef MODEL_CORNER
  antler_buffer_model #(`MODEL_PARAMETERS) macro (
    .VDD(vdd), .PRE_N, .WLE, .WDE, .BOOST, .SAE, .A_Q, .D_Q, .DOUT
  );
`else
  antler_buffer_model macro (
    .VDD(vdd), .PRE_N, .WLE, .WDE, .BOOST, .SAE, .A_Q, .D_Q, .DOUT
  );
`endif

  int     failures = 0;
  bit     done     = 1'b0;
  integer seed     = SEED;
  string  where    = "power-up reset";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.1f V at %0.3f ns, %s: %s", SUPPLY, $realtime, where, what);
  endtask

  // ----------------------------------------------------------------------------------------------
  // Reference memory and expected registers
  // ----------------------------------------------------------------------------------------------

  logic [15:0] memory [16];
  bit          known  [16];
  logic [3:0]  address_expected = 4'h0;
  logic [15:0] data_expected    = 16'h0000;
  kind_t       slot_kind        = IDLE;
  bit          slot_assist      = 1'b0;
  realtime     next_e0;
  int          slot_count       = 0;

  // ----------------------------------------------------------------------------------------------
  // Phase plan
  // ----------------------------------------------------------------------------------------------

  // Line order 0 to 4: PRE_N, WLE, WDE, BOOST, SAE. Half h of a slot runs from E0 + h * T/2.
  string line_names [5] = '{"PRE_N", "WLE", "WDE", "BOOST", "SAE"};

  function automatic logic line_value(input int line);
    case (line)
      0:       return PRE_N;
      1:       return WLE;
      2:       return WDE;
      3:       return BOOST;
      default: return SAE;
    endcase
  endfunction

  function automatic bit planned(input kind_t kind, input bit assist, input int line, input int half);
    bit open;
    open = (half <= 5);
    if (kind == READ)
      case (line)
        0:       return open;
        1:       return half <= 1;
        4:       return half == 1 || half == 2;
        default: return 1'b0;
      endcase
    else if (kind == WRITE)
      case (line)
        0, 2:    return open;
        1:       return half >= 1 && half <= 3;
        3:       return assist && half >= 2 && open;
        default: return 1'b0;
      endcase
    return 1'b0;
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Edge recorder
  // ----------------------------------------------------------------------------------------------

  bit         recording = 1'b0;
  int         changes [5];
  logic [4:0] previous;
  int         violations_seen = 0;

  function automatic bit on_clock_edge(input realtime at);
    return (longint'(at * 1000.0) % longint'(HALF * 1000.0)) == 0;
  endfunction

  task automatic note_change(input int line);
    if (!recording) return;
    changes[line]++;
    if (!on_clock_edge($realtime))
      fail($sformatf("%s moved to %b away from a clock edge", line_names[line], line_value(line)));
  endtask

  always @(PRE_N) note_change(0);
  always @(WLE)   note_change(1);
  always @(WDE)   note_change(2);
  always @(BOOST) note_change(3);
  always @(SAE)   note_change(4);

  task automatic restart_recording();
    for (int line = 0; line < 5; line++) begin
      previous[line] = line_value(line);
      changes[line]  = 0;
    end
    recording = 1'b1;
  endtask

  // ----------------------------------------------------------------------------------------------
  // Protocol rules
  // ----------------------------------------------------------------------------------------------

  // Checked 1 ps after a change, because lines that move on one clock edge settle in any order
  // inside that time step.
  always @(PRE_N, WLE, WDE, BOOST, SAE)
    if (recording) begin
      #0.001;
      if (^{PRE_N, WLE, WDE, BOOST, SAE} === 1'bx)
        fail($sformatf("control line unknown, PRE_N WLE WDE BOOST SAE %b",
                       {PRE_N, WLE, WDE, BOOST, SAE}));
      if (WLE === 1'b1 && PRE_N !== 1'b1) fail("word line open with the precharge on");
      if (SAE === 1'b1 && slot_kind != READ) fail("SAE high outside a read");
      if (SAE === 1'b1 && WDE !== 1'b0) fail("SAE high with WDE high");
      if (BOOST === 1'b1 && !(slot_kind == WRITE && slot_assist))
        fail("BOOST high outside a write with ASSIST high");
    end

  task automatic check_model();
    if (macro.violations !== violations_seen) begin
      fail($sformatf("model counted %0d protocol violations so far", macro.violations));
      violations_seen = macro.violations;
    end
  endtask

  // ----------------------------------------------------------------------------------------------
  // Half-cycle sample
  // ----------------------------------------------------------------------------------------------

  task automatic sample(input kind_t kind, input bit assist, input int half);
    logic value;
    bit   want;
    int   allowed;
    for (int line = 0; line < 5; line++) begin
      value = line_value(line);
      want  = planned(kind, assist, line, half);
      if (value !== want)
        fail($sformatf("%s is %b in half %0d, planned %b", line_names[line], value, half, want));
      allowed = (value !== previous[line]) ? 1 : 0;
      if (changes[line] != allowed)
        fail($sformatf("%s changed %0d times in the half cycle before half %0d",
                       line_names[line], changes[line], half));
      previous[line] = value;
      changes[line]  = 0;
    end
    if (A_Q !== address_expected)
      fail($sformatf("A_Q %h in half %0d, expected %h", A_Q, half, address_expected));
    if (D_Q !== data_expected)
      fail($sformatf("D_Q %h in half %0d, expected %h", D_Q, half, data_expected));
    check_model();
  endtask

  // ----------------------------------------------------------------------------------------------
  // Read data
  // ----------------------------------------------------------------------------------------------

  bit holding = 1'b0;

  // DOUT is checked when the model settles a read with SAE at its planned E0.5, plus a little
  // slack, and never later than the access limit. A fixed E0 + 8 ns let an SAE half a phase late
  // pass wherever the model reads in under 5.5 ns.
  realtime settle_deadline = ACCESS_LIMIT;

  function automatic realtime planned_settle();
    realtime sense_at, close_at;
    real     dv;
    sense_at = HALF + macro.T_SAE;
    close_at = 2 * HALF + macro.T_WL;
    dv = macro.bitline_dv(((sense_at < close_at) ? sense_at : close_at) - macro.T_WL);
    return sense_at + macro.sense_delay((dv > 1e-6) ? dv : 1e-6);
  endfunction

  // the model's VDD port settles in the first time step
  initial begin
    #0.5;
    settle_deadline = planned_settle() + SETTLE_SLACK;
    if (settle_deadline > ACCESS_LIMIT) settle_deadline = ACCESS_LIMIT;
    $display("%0.2f V: DOUT checked at E0 + %0.3f ns", SUPPLY, settle_deadline);
  end

  task automatic check_dout(input logic [3:0] address);
    if (!known[address]) fail($sformatf("read of word %0d, which holds no known data", address));
    else if (DOUT !== memory[address])
      fail($sformatf("DOUT %h at E0 + %0.3f ns, word %0d holds %h", DOUT, settle_deadline, address,
                     memory[address]));
    holding = 1'b1;
  endtask

  always @(DOUT) if (holding) fail($sformatf("DOUT moved to %h before the next read's SAE", DOUT));

  always @(posedge SAE) holding = 1'b0;

  // ----------------------------------------------------------------------------------------------
  // Access slots
  // ----------------------------------------------------------------------------------------------

  function automatic string describe(input kind_t kind, input logic [3:0] address, input bit assist);
    case (kind)
      READ:    return $sformatf("slot %0d, read of word %0d", slot_count, address);
      WRITE:   return $sformatf("slot %0d, write of word %0d, ASSIST %b", slot_count, address, assist);
      default: return $sformatf("slot %0d, idle", slot_count);
    endcase
  endfunction

  // Inputs take random values 1 ns after each edge of a slot, to show that only E0 samples them.
  // ASSIST stays put, because the chip holds it across an access.
  task automatic scramble_inputs();
    CEN = $random(seed);
    WEN = $random(seed);
    A   = $random(seed);
    D   = $random(seed);
  endtask

  task automatic present(input kind_t kind, input bit assist, input logic [3:0] address,
                         input logic [15:0] data);
    CEN         = (kind == IDLE);
    WEN         = (kind != WRITE);
    A           = address;
    D           = data;
    ASSIST      = assist;
    slot_kind   = kind;
    slot_assist = assist;
    slot_count++;
    where = describe(kind, address, assist);
    address_expected = address;
    data_expected    = data;
  endtask

  // The DOUT check of a read falls between the half-phase samples, wherever the corner puts it
  bit         dout_due = 1'b0;
  realtime    dout_due_at;
  logic [3:0] dout_address;

  task automatic advance_to(input realtime at);
    if (dout_due && dout_due_at <= at) begin
      if (dout_due_at > $realtime) #(dout_due_at - $realtime);
      check_dout(dout_address);
      dout_due = 1'b0;
    end
    #(at - $realtime);
  endtask

  task automatic access(input kind_t kind, input bit assist, input logic [3:0] address,
                        input logic [15:0] data);
    realtime e0;
    e0 = next_e0;

    #(e0 - 1.0 - $realtime);
    present(kind, assist, address, data);
    dout_due     = (kind == READ);
    dout_due_at  = e0 + settle_deadline;
    dout_address = address;

    for (int half = 0; half < 8; half++) begin
      advance_to(e0 + half * HALF + 1.0);
      if (half < 7) scramble_inputs();
      advance_to(e0 + half * HALF + 1.25);
      sample(kind, assist, half);
    end

    if (kind == WRITE) begin
      memory[address] = data;
      known[address]  = 1'b1;
    end
    next_e0 = e0 + SLOT;
  endtask

  task automatic check_cleared(input string when);
    if ({PRE_N, WLE, WDE, BOOST, SAE} !== 5'b00000)
      fail($sformatf("PRE_N WLE WDE BOOST SAE %b %s", {PRE_N, WLE, WDE, BOOST, SAE}, when));
    if ({A_Q, D_Q} !== 20'h00000) fail($sformatf("A_Q %h and D_Q %h %s", A_Q, D_Q, when));
  endtask

  // Asynchronous reset 7 ns into a write, after BOOST has risen, released between edges 14 ns in.
  // The write is cut short, so its word counts as unknown until written again. A reset during an
  // access is outside the macro's protocol: PRE_N, A_Q and WLE drop together while the word line
  // is still open, and the model must flag it.
  task automatic write_with_reset(input bit assist, input logic [3:0] address,
                                  input logic [15:0] data);
    realtime e0;
    e0 = next_e0;

    #(e0 - 1.0 - $realtime);
    present(WRITE, assist, address, data);

    for (int half = 0; half < 3; half++) begin
      #(e0 + half * HALF + 1.0 - $realtime);
      scramble_inputs();
      #0.25;
      sample(WRITE, assist, half);
    end

    #(e0 + 7.0 - $realtime);
    if ({PRE_N, WLE, WDE, BOOST} !== {1'b1, 1'b1, 1'b1, assist})
      fail($sformatf("PRE_N WLE WDE BOOST %b before the reset", {PRE_N, WLE, WDE, BOOST}));
    check_model();
    recording = 1'b0;
    RST_N     = 1'b0;
    known[address]   = 1'b0;
    address_expected = 4'h0;
    data_expected    = 16'h0000;
    slot_kind        = IDLE;
    where = $sformatf("slot %0d, reset during a write of word %0d", slot_count, address);

    #0.1;
    check_cleared("just after reset");
    for (int half = 3; half < 6; half++) begin
      #(e0 + half * HALF + 1.0 - $realtime);
      scramble_inputs();
      #0.25;
      check_cleared("in reset");
    end
    if (macro.violations == violations_seen)
      fail("the model did not flag the write cut short by reset");
    violations_seen = macro.violations;

    #(e0 + 14.0 - $realtime);
    CEN   = 1'b1;
    RST_N = 1'b1;
    restart_recording();
    next_e0 = e0 + 3 * PERIOD;
  endtask

  // ----------------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------------

  function automatic bit pick_assist();
    return ASSIST_USED ? 1'($random(seed)) : 1'b0;
  endfunction

  task automatic random_slots(input int count);
    int          draw;
    kind_t       kind;
    logic [3:0]  address;
    repeat (count) begin
      draw    = {$random(seed)} % 100;
      kind    = (draw < 15) ? IDLE : (draw < 57) ? READ : WRITE;
      address = $random(seed);
      if (kind == READ && !known[address]) kind = WRITE;
      access(kind, pick_assist(), address, $random(seed));
    end
  endtask

  initial begin
    logic [3:0] address;

    for (int word = 0; word < 16; word++) known[word] = 1'b0;

    // Power-up reset, released between edges so that the rising edge at 12.5 ns is E0
    #0.2;
    RST_N = 1'b0;
    #10.8;
    check_cleared("at reset release");
    RST_N = 1'b1;
    restart_recording();
    next_e0 = 12.5;

    // Every word written once
    for (int word = 0; word < 16; word++) access(WRITE, pick_assist(), 4'(word), $random(seed));

    // Same address back to back: write then read, read then write, an idle slot, read again
    repeat (8) begin
      address = $random(seed);
      access(WRITE, pick_assist(), address, $random(seed));
      access(READ,  pick_assist(), address, $random(seed));
      access(WRITE, pick_assist(), address, $random(seed));
      access(IDLE,  pick_assist(), address, $random(seed));
      access(READ,  pick_assist(), address, $random(seed));
    end

    random_slots(300);

    address = $random(seed);
    write_with_reset(ASSIST_USED, address, $random(seed));
    access(READ, pick_assist(), address ^ 4'h1, $random(seed));

    random_slots(300);

    // Every word read back
    for (int word = 0; word < 16; word++) begin
      if (!known[word]) access(WRITE, pick_assist(), 4'(word), $random(seed));
      access(READ, pick_assist(), 4'(word), $random(seed));
    end

    where = "end of run";
    check_model();
    done = 1'b1;
  end

endmodule

// ------------------------------------------------------------------------------------------------
// Bench top
// ------------------------------------------------------------------------------------------------

// ASSIST is driven at random at 1.4 V, where the chip may raise it, and held low at 1.8 V, as the
// chip holds it above 1.5 V.
module ctrl_model_tb;

  logic CLK = 1'b0;

  always #2.5 CLK = ~CLK;

`ifdef MODEL_CORNER
  localparam bit CORNER_ASSIST = (`MODEL_VDD <= 1.5);

  ctrl_model_run #(.SUPPLY(`MODEL_VDD), .ASSIST_USED(CORNER_ASSIST),
                   .SEED(CORNER_ASSIST ? 101 : 202)) corner_supply (.CLK);

  initial begin
    wait (corner_supply.done);
    $display("failures = %0d", corner_supply.failures);
    $finish;
  end
`else
  ctrl_model_run #(.SUPPLY(1.4), .ASSIST_USED(1'b1), .SEED(101)) low_supply     (.CLK);
  ctrl_model_run #(.SUPPLY(1.8), .ASSIST_USED(1'b0), .SEED(202)) typical_supply (.CLK);

  initial begin
    wait (low_supply.done && typical_supply.done);
    $display("failures = %0d", low_supply.failures + typical_supply.failures);
    $finish;
  end
`endif

  // Watchdog in simulated time, about ten times the sequence
  initial begin
    #150000;
    $display("FAIL watchdog: the sequence did not finish in 150 us");
    $fatal(1, "ctrl_model_tb stopped by its watchdog");
  end

endmodule
