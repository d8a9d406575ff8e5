// ----------------------------------------------------------------------------
// pll_ratio.sv   Divide-ratio synchroniser and registered copy
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_ratio (
  input  logic       clk,
  input  logic       run,
  input  logic [4:0] ratio,
  output logic [4:0] ratio_active,
  output logic       valid,
  output logic       changed
);

  localparam logic [4:0] RATIO_RESET = 5'd16;
  localparam logic [4:0] RATIO_MIN   = 5'd12;
  localparam logic [4:0] RATIO_MAX   = 5'd20;

  logic [4:0] ratio_sync;
  logic [4:0] ratio_prev;

  pll_sync #(.WIDTH(5)) u_sync (.clk(clk), .d(ratio), .q(ratio_sync));

  // Two equal samples
  // A bit that settles late shows an intermediate value for one sample
  // only, so that value is never taken.
  always_ff @(posedge clk) begin
    ratio_prev <= ratio_sync;
    changed    <= 1'b0;
    if (!run) begin
      ratio_active <= RATIO_RESET;
    end else if (ratio_sync == ratio_prev && ratio_sync != ratio_active) begin
      ratio_active <= ratio_sync;
      changed      <= 1'b1;
    end
  end

  assign valid = (ratio_active >= RATIO_MIN) && (ratio_active <= RATIO_MAX);

endmodule
