// ------------------------------------------------------------------------------------------------
// antler_buffer_model.sv  real-number model of the macro behind the controller
// ------------------------------------------------------------------------------------------------

`timescale 1ns / 1ps

module antler_buffer_model #(
  // word line and bitline, from the control and bitline block runs
  parameter real T_WL      = 0.80,   // ns, WLE at the controller's edge to the word line at 50%
  parameter real T_BL      = 0.05,   // ns, word line at 50% to the start of the bitline swing
  parameter real TAU_BL    = 0.80,   // ns, C_BL * VDD / I_read of one cell
  // sense enable and sense amplifier, from the control and sense block runs
  parameter real T_SAE     = 0.90,   // ns, SAE at the controller's edge to SAE at the columns
  parameter real T_SA0     = 0.40,   // ns, SAE to DOUT within 10% of its rail, at DV_REF
  parameter real TAU_SA    = 0.10,   // ns, latch regeneration, per e-fold of input
  parameter real DV_REF    = 0.90,   // V, differential at which T_SA0 was taken
  parameter real DV_SENSE  = 0.048,  // V, least differential sensed (six offset sigmas)
  // write, from the assist and write-margin block runs
  parameter real V_NBL     = -0.20,  // V, written bitline at its lowest with BOOST
  parameter real WM_MV     = 600.0,  // mV, write margin at this corner and supply
  parameter real V_WL_BL   = 1.98,   // V, highest word line to bitline the cells may see
  parameter real V_NBL_MIN = -0.40   // V, lowest bitline the column may drive
) (
  input  real         VDD,
  input  logic        PRE_N,
  input  logic        WLE,
  input  logic        WDE,
  input  logic        BOOST,
  input  logic        SAE,
  input  logic [3:0]  A_Q,
  input  logic [15:0] D_Q,
  output logic [15:0] DOUT
);

  // ----------------------------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------------------------

  logic [15:0] word [0:15];
  integer      violations = 0;

  real    t_wl_open  = 0.0;           // ns, word line up at 50%
  real    t_wl_close = 0.0;           // ns, word line down at 50%
  real    v_bitline = 0.0;            // V, written-0 bitline, for the assist checks
  real    v_bitline_min = 0.0;        // V, lowest seen
  real    read_dv;                    // V, differential at the sense enable
  real    read_delay;                 // ns, SAE at the columns to DOUT settled
  logic   word_line, reading, writing;
  logic [3:0] open_row;

  initial begin
    for (int row = 0; row < 16; row++) word[row] = 'x;
    DOUT      = 'x;
    word_line = 1'b0;
    reading   = 1'b0;
    writing   = 1'b0;
  end

  task automatic violation(input string what);
    violations++;
    $display("model: violation at %0.3f ns: %s", $realtime, what);
  endtask

  // ----------------------------------------------------------------------------------------------
  // Bitline and sense equations
  // ----------------------------------------------------------------------------------------------

  // Differential of a read after the word line has been open for t ns
  function automatic real bitline_dv(input real t);
    real swing;
    swing = t - T_BL;
    return (swing <= 0.0) ? 0.0 : VDD * (1.0 - $exp(-swing / TAU_BL));
  endfunction

  // Latch regeneration from the differential to the rail, no faster than at DV_REF
  function automatic real sense_delay(input real dv);
    return (dv >= DV_REF) ? T_SA0 : T_SA0 + TAU_SA * $ln(DV_REF / dv);
  endfunction

  // ----------------------------------------------------------------------------------------------
  // Word line
  // ----------------------------------------------------------------------------------------------

  // A read's WLE and its address move on the same clock edge, so the row is taken when the word
  // line rises, and an address change counts against WLE only once WLE has settled.
  logic wle_settled;
  assign #(0.001) wle_settled = WLE;

  always @(posedge WLE) begin
    if (!PRE_N) violation("word line enabled with the precharge on");
    reading   = !WDE;
    writing   = WDE;
    t_wl_open = 0.0;
    #(T_WL);
    if (WLE) begin
      open_row   = A_Q;
      word_line  = 1'b1;
      t_wl_open  = $realtime;
      t_wl_close = 0.0;
    end
  end

  always @(negedge WLE) begin
    #(T_WL);
    if (word_line && writing) begin
      // a cell writes where its margin is positive: the word line overdrives it by WM_MV
      if (WM_MV > 0.0) word[open_row] = D_Q;
      else             word[open_row] = 'x;
    end
    if (word_line) t_wl_close = $realtime;
    word_line = 1'b0;
  end

  always @(A_Q) if (wle_settled || word_line) violation("address changed with the word line open");
  always @(negedge PRE_N) if (word_line) violation("precharge on with the word line open");

  // ----------------------------------------------------------------------------------------------
  // Write assist
  // ----------------------------------------------------------------------------------------------

  always @(posedge BOOST) begin
    if (!WDE)      violation("BOOST without the write drivers");
    if (VDD > 1.5) violation("BOOST above 1.5 V, where the ASSIST pin must be low");
    v_bitline = V_NBL;
    if (v_bitline < v_bitline_min) v_bitline_min = v_bitline;
    if (v_bitline < V_NBL_MIN)     violation("bitline below the column's lowest level");
    if (VDD - v_bitline > V_WL_BL) violation("word line to bitline above its limit");
  end

  always @(negedge BOOST) v_bitline = 0.0;

  // ----------------------------------------------------------------------------------------------
  // Sense
  // ----------------------------------------------------------------------------------------------

  // Read access = T/2 (the controller's falling edge) + T_SAE + sense_delay(dv at that moment). The
  // bitlines stop developing when the word line closes, which on a read comes after SAE at E1.
  always @(posedge SAE) begin
    if (WDE) violation("sense enable during a write");
    #(T_SAE);
    if (!reading || t_wl_open <= 0.0) begin
      violation("sense enable without a read word line");
      DOUT = 'x;
    end else begin
      read_dv    = bitline_dv(((t_wl_close > t_wl_open) ? t_wl_close : $realtime) - t_wl_open);
      read_delay = sense_delay(read_dv > 1e-6 ? read_dv : 1e-6);
      #(read_delay);
      DOUT = (read_dv >= DV_SENSE) ? word[open_row] : 'x;
    end
  end

endmodule
