// ----------------------------------------------------------------------------
// reset_tb.sv   Unknown outputs after reset with enable low
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CYCLES = 10;

  logic        clk = 1'b0;
  logic        enable = 1'b0;
  logic [4:0]  ratio = 5'd16;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        sign = 1'b0;
  logic        early = 1'b0;
  logic        late = 1'b0;
  logic [10:0] count = 11'd0;
  logic        divout = 1'b0;
  logic        loss = 1'b0;
  logic        gate_ack = 1'b0;

  logic [7:0]  reg_rdata;
  logic        lock;
  logic        ref_loss;
  logic        cal_fail;
  logic        bias_en;
  logic [2:0]  band;
  logic [6:0]  therm;
  logic [3:0]  bin;
  logic        acq;
  logic        mode;
  logic        prop_en;
  logic [3:0]  trim;
  logic        div_en;
  logic        div_restart;
  logic        div_gate;
  logic [4:0]  div_ratio;
  logic        loss_clear;
  logic        gate_en;

  pll_logic dut (.*);

  always #10 clk = ~clk;

  // ==========================================================================
  // Check
  // ==========================================================================

  int checked = 0;
  int unknown = 0;

  task automatic check(input string name, input logic [7:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      checked++;
      if ($isunknown(value[i])) begin
        unknown++;
        $display("reset_tb unknown %s[%0d] = %b", name, i, value[i]);
      end
    end
  endtask

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    check("reg_rdata",   reg_rdata,   8);
    check("lock",        lock,        1);
    check("ref_loss",    ref_loss,    1);
    check("cal_fail",    cal_fail,    1);
    check("bias_en",     bias_en,     1);
    check("band",        band,        3);
    check("therm",       therm,       7);
    check("bin",         bin,         4);
    check("acq",         acq,         1);
    check("mode",        mode,        1);
    check("prop_en",     prop_en,     1);
    check("trim",        trim,        4);
    check("div_en",      div_en,      1);
    check("div_restart", div_restart, 1);
    check("div_gate",    div_gate,    1);
    check("div_ratio",   div_ratio,   5);
    check("loss_clear",  loss_clear,  1);
    check("gate_en",     gate_en,     1);
    $display("reset_tb checked %0d", checked);
    $display("reset_tb unknown_bits %0d", unknown);
    $finish;
  end

endmodule
