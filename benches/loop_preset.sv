// ----------------------------------------------------------------------------
// loop_preset.sv   Logic taken to acquisition through its registers
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module loop_preset;

  `include "loop_logic_pins.svh"

  // reference timing of the loop runs: rising at 5 ns + k * 20 ns
  always begin
    #5 clk = 1'b1;
    #10 clk = 1'b0;
    #5;
  end

  localparam logic [2:0] S_ACQ  = 3'd3;
  localparam int         CYCLES = 200;

  initial begin
    repeat (10) @(negedge clk);
    enable = 1'b1;
    repeat (3) @(negedge clk);
    `include "preset_writes.svh"
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #1;
      if (dut.u_logic.u_seq.state == S_ACQ) begin
        $display("loop_preset: acquisition from %0d ps", longint'($realtime * 1000.0) - 1000);
        $finish;
      end
    end
    $fatal(1, "loop_preset: error: no acquisition after %0d cycles", CYCLES);
  end

endmodule
