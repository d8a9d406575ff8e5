// ----------------------------------------------------------------------------
// pll_fll.sv   Duty-cycled divider edge count in sub-sampling mode
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_fll (
  input  logic clk,
  input  logic run,
  input  logic divout,
  input  logic active,
  output logic divider_on,
  output logic wake,
  output logic miscount,
  output logic [5:0] edges
);

  localparam logic [5:0] WAKE_PHASE  = 6'd44;
  localparam logic [5:0] SLEEP_PHASE = 6'd62;
  localparam logic [5:0] OPEN_PHASE  = 6'd47;
  localparam logic [5:0] CLOSE_PHASE = 6'd63;
  localparam logic [5:0] TARGET      = 6'd16;

  // ==========================================================================
  // Divout domain
  // ==========================================================================

  logic [5:0] divout_binary;
  logic [5:0] divout_gray;
  logic [5:0] binary_next;

  assign binary_next = divout_binary + 6'd1;

  // Cleared from the reference domain while the logic is in reset. The
  // divider is off then, so no divout edge lands near the release.
  always_ff @(posedge divout or negedge run) begin
    if (!run) begin
      divout_binary <= '0;
      divout_gray   <= '0;
    end else begin
      divout_binary <= binary_next;
      divout_gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ==========================================================================
  // Gray crossing on the falling edge
  // ==========================================================================

  // In lock every divout edge comes within a ring cycle before clk rises,
  // so the count is sampled on clk falling, half a reference period away
  // from any edge. The window then runs from one falling edge to the one
  // 16 cycles later.
  logic [5:0] gray_meta;
  logic [5:0] gray_sync;
  logic [5:0] count_sync;

  always_ff @(negedge clk) begin
    gray_meta <= divout_gray;
    gray_sync <= gray_meta;
  end

  for (genvar i = 0; i < 6; i++) begin : g_binary
    assign count_sync[i] = ^(gray_sync >> i);
  end

  // ==========================================================================
  // Window timing
  // ==========================================================================

  // The wake edge is P0. The divider loads after P1 and gives its first
  // edge one ring cycle before P2. Falling edges P1.5 and P17.5 bound the
  // window, and their samples reach this domain at P3 and P19.
  logic [5:0] phase;
  logic [5:0] count_open;
  logic [5:0] count;
  logic       recount;

  assign count = count_sync - count_open;

  // A reference edge that goes missing without tripping the loss detector
  // stretches one window by a divider period, so it reads 17. So does the
  // N + 1 harmonic, but only the harmonic reads 17 again. A count of 17 is
  // therefore taken again at once, and only a second wrong count is a
  // miscount. Any other wrong count is a miscount at once.
  always_ff @(posedge clk) begin
    if (!run)
      edges <= '0;

    if (!run || !active) begin
      phase      <= '0;
      count_open <= '0;
      miscount   <= 1'b0;
      recount    <= 1'b0;
    end else begin
      phase    <= phase + 6'd1;
      miscount <= 1'b0;
      if (phase == OPEN_PHASE)
        count_open <= count_sync;
      if (phase == CLOSE_PHASE) begin
        edges <= count;
        if (count == TARGET) begin
          recount <= 1'b0;
        end else if (count == TARGET + 6'd1 && !recount) begin
          recount <= 1'b1;
          phase   <= WAKE_PHASE;
        end else begin
          recount  <= 1'b0;
          miscount <= 1'b1;
        end
      end
    end
  end

  assign wake       = active && (phase == WAKE_PHASE);
  assign divider_on = active && (phase >= WAKE_PHASE) && (phase < SLEEP_PHASE);

endmodule
