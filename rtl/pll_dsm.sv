// ----------------------------------------------------------------------------
// pll_dsm.sv   Second-order delta-sigma to the segmented DAC
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_dsm #(
  parameter int ACC_BITS      = 20,
  parameter int FRACTION_BITS = 13
) (
  input  logic                clk,
  input  logic                run,
  input  logic                hold,
  input  logic [ACC_BITS-1:0] acc,
  output logic [6:0]          code,
  output logic [6:0]          therm,
  output logic [3:0]          bin
);

  localparam int         SHAPED_BITS = ACC_BITS + 3;
  localparam logic [6:0] CODE_RESET  = 7'd64;

  // Error feedback, NTF = (1 - z^-1)^2
  // The quantiser never clips, so the fraction it keeps stays in [0, 1)
  // and the loop cannot run away. Clipping is applied to the output only.
  logic [FRACTION_BITS-1:0]      fraction_1;
  logic [FRACTION_BITS-1:0]      fraction_2;
  logic signed [SHAPED_BITS-1:0] shaped;
  logic signed [9:0]             level;
  logic [6:0]                    code_next;
  logic [6:0]                    therm_next;
  logic [3:0]                    bin_next;

  // The modulator takes the registered accumulator, so a decision reaches
  // the DAC one reference cycle after the accumulator. The adder and the
  // modulator would not fit one cycle together at the slow corner.
  assign shaped = $signed({3'b000, acc})
                + $signed(SHAPED_BITS'({fraction_1, 1'b0}))
                - $signed(SHAPED_BITS'(fraction_2));
  assign level  = shaped[SHAPED_BITS-1 -: 10];

  assign code_next = (level < 0)        ? 7'd0   :
                     (level > 10'sd127) ? 7'd127 : level[6:0];

  pll_thermo u_thermo (.code(code_next), .therm(therm_next), .bin(bin_next));

  // Registered cells
  always_ff @(posedge clk) begin
    if (!run) begin
      fraction_1 <= '0;
      fraction_2 <= '0;
      code       <= CODE_RESET;
      therm      <= 7'b0001111;
      bin        <= 4'd0;
    end else if (!hold) begin
      fraction_1 <= shaped[FRACTION_BITS-1:0];
      fraction_2 <= fraction_1;
      code       <= code_next;
      therm      <= therm_next;
      bin        <= bin_next;
    end
  end

endmodule
