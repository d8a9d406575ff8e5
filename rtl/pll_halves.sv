// ----------------------------------------------------------------------------
// pll_halves.sv   Two half counts: agreement and total
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_halves (
  input  logic [10:0] first_half,
  input  logic [10:0] count,
  input  logic [4:0]  ratio,
  output logic        agree,
  output logic [11:0] total
);

  // A missing reference edge that does not trip the loss detector stretches
  // one half by about N ring cycles, so halves more than N/2 apart disagree.
  logic [10:0] difference;

  assign difference = (count > first_half) ? count - first_half : first_half - count;
  assign agree      = difference <= 11'(ratio >> 1);
  assign total      = {1'b0, first_half} + {1'b0, count};

endmodule
