// ----------------------------------------------------------------------------
// pll_integrator.sv   Integral-path accumulator with saturation
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_integrator #(
  parameter int ACC_BITS      = 20,
  parameter int FRACTION_BITS = 13,
  parameter int STEP_BITS     = 13
) (
  input  logic                 clk,
  input  logic                 run,
  input  logic                 hold,
  input  logic                 load,
  input  logic [6:0]           load_code,
  input  logic [7:0]           load_fraction,
  input  logic                 integrate,
  input  logic                 up,
  input  logic [STEP_BITS-1:0] step,
  output logic [ACC_BITS-1:0]  acc,
  output logic                 at_limit
);

  localparam int LOAD_PAD = FRACTION_BITS - 8;

  localparam logic [ACC_BITS-1:0] ACC_RESET = {7'd64, {FRACTION_BITS{1'b0}}};
  localparam logic [ACC_BITS-1:0] ACC_FULL  = '1;

  logic [ACC_BITS:0]   sum;
  logic [ACC_BITS:0]   difference;
  logic [ACC_BITS-1:0] acc_next;

  assign sum        = {1'b0, acc} + (ACC_BITS + 1)'(step);
  assign difference = {1'b0, acc} - (ACC_BITS + 1)'(step);

  always_comb begin
    if (hold)
      acc_next = acc;
    else if (load)
      acc_next = {load_code, load_fraction, {LOAD_PAD{1'b0}}};
    else if (integrate && up)
      acc_next = sum[ACC_BITS]        ? ACC_FULL : sum[ACC_BITS-1:0];
    else if (integrate)
      acc_next = difference[ACC_BITS] ? '0       : difference[ACC_BITS-1:0];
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
  assign at_limit = (acc[ACC_BITS-1 -: 7] == 7'd127) || (acc[ACC_BITS-1 -: 7] == 7'd0);

endmodule
