// ----------------------------------------------------------------------------
// pll_sync.sv   Two-flop synchroniser into the reference domain
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk) begin
    meta <= d;
    q    <= meta;
  end

endmodule
