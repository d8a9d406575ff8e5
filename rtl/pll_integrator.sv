// ----------------------------------------------------------------------------
// pll_integrator.sv   Integral-path accumulator with saturation
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_integrator (
  input  logic        clk,
  input  logic        run,
  input  logic        hold,
  input  logic        load,
  input  logic [6:0]  load_code,
  input  logic [7:0]  load_fraction,
  input  logic        integrate,
  input  logic        up,
  input  logic [7:0]  step,
  output logic [15:0] acc,
  output logic [15:0] acc_next,
  output logic        at_limit
);

  localparam logic [15:0] ACC_RESET = {7'd64, 9'd0};

  logic [16:0] sum;
  logic [16:0] difference;

  assign sum        = {1'b0, acc} + {9'd0, step};
  assign difference = {1'b0, acc} - {9'd0, step};

  // The next value also feeds the modulator, so that a decision reaches the
  // DAC one reference cycle after it is taken, not two.
  always_comb begin
    if (hold)
      acc_next = acc;
    else if (load)
      acc_next = {load_code, load_fraction, 1'b0};
    else if (integrate && up)
      acc_next = sum[16]        ? 16'hffff : sum[15:0];
    else if (integrate)
      acc_next = difference[16] ? 16'h0000 : difference[15:0];
    else
      acc_next = acc;
  end

  always_ff @(posedge clk) begin
    if (!run)
      acc <= ACC_RESET;
    else
      acc <= acc_next;
  end

  // End codes
  // The whole top code counts as the limit, because a slipping loop dithers
  // a few steps off the rail and would rarely stay pinned at it.
  assign at_limit = (acc[15:9] == 7'd127) || (acc[15:9] == 7'd0);

endmodule
