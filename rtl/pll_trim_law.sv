// ----------------------------------------------------------------------------
// pll_trim_law.sv   Measured transconductor gain against trim code
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_trim_law (
  input  logic [3:0] trim,
  output logic [8:0] scale
);

  // Kick charge per volt of vs - vmid between -40 and +40 mV, relative to
  // trim 8, times 256. Typed in from the model bench at tt
  // (benches/model.py, held level through the sampler, V_ctl on the ctrl
  // block at the lock code): 0.841 at trim 0 and 1.141 at trim 15. Nine
  // bits a code, trim 15 first.
  localparam logic [143:0] SCALE = {
    9'd292, 9'd285, 9'd282, 9'd275, 9'd275, 9'd267, 9'd264, 9'd256,
    9'd259, 9'd251, 9'd247, 9'd238, 9'd238, 9'd229, 9'd224, 9'd215
  };

  assign scale = SCALE[9 * trim +: 9];

endmodule
