// ----------------------------------------------------------------------------
// pll_thermo.sv   DAC code to thermometer and binary cells
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_thermo (
  input  logic [6:0] code,
  output logic [6:0] therm,
  output logic [3:0] bin
);

  logic [2:0] segments;

  assign segments = code[6:4];

  for (genvar i = 0; i < 7; i++) begin : g_cell
    assign therm[i] = (segments > 3'(i));
  end

  assign bin = code[3:0];

endmodule
