// ----------------------------------------------------------------------------
// loop_logic_pins.svh   Pins, instance and writes of loop_logic in Icarus
// ----------------------------------------------------------------------------

logic        clk = 1'b0;
logic        enable = 1'b0;
logic [4:0]  ratio = 5'd16;
logic        reg_we = 1'b0;
logic [2:0]  reg_addr = '0;
logic [7:0]  reg_wdata = '0;
logic        sign = 1'b0;
logic        early = 1'b0;
logic        late = 1'b0;
logic [10:0] count = '0;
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

loop_logic dut (.*);

// register write, set up at a falling edge and taken on the next rise
task automatic write(input logic [2:0] address, input logic [7:0] data);
  @(negedge clk);
  reg_we    = 1'b1;
  reg_addr  = address;
  reg_wdata = data;
  @(negedge clk);
  reg_we    = 1'b0;
endtask

// pins 15 ns after every rising edge, where a state can be saved
always @(posedge clk) begin
  #15;
  $display("%m: pins at %0d ps %b", longint'($realtime * 1000.0),
           {bias_en, band, therm, bin, acq, mode, prop_en, trim, div_en, div_restart,
            div_gate, div_ratio, loss_clear, gate_en});
end
