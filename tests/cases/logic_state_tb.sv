// ----------------------------------------------------------------------------
// logic_state_tb.sv   loop_logic driven from any start time
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_state_tb;

  // Every input is a function of the absolute time, so that a run started
  // at +start_ps+T sees from its time 0 what a run from 0 sees from T.
  localparam longint PERIOD       = 20000;
  localparam longint CHANGE_AT    = 2000;
  localparam longint DIVOUT_START = 3001;
  localparam longint DIVOUT_HALF  = 9866;

  logic        clk;
  logic        enable;
  logic [4:0]  ratio;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        sign;
  logic        early;
  logic        late;
  logic [10:0] count;
  logic        divout;
  logic        loss;
  logic        gate_ack;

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

  longint start_ps;
  longint stop_ps;

  function automatic longint now_ps();
    return start_ps + longint'($realtime * 1000.0);
  endfunction

  task automatic wait_until(input longint absolute_ps);
    #((absolute_ps - now_ps()) * 1ps);
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  // Changes 2 ns after clk falls: registers are taken on the next rise, and
  // sign, early and late on the next fall.
  function automatic longint cycle_at(input longint absolute_ps);
    return (absolute_ps < CHANGE_AT) ? -1 : (absolute_ps - CHANGE_AT) / PERIOD;
  endfunction

  task automatic apply_inputs(input longint cycle);
    logic [31:0] hash;

    hash = 32'(cycle) * 32'd1103515245 + 32'd12345;

    enable   = (cycle >= 1);
    ratio    = 5'd16;
    loss     = 1'b0;
    gate_ack = (cycle >= 30);
    count    = 11'((cycle * 73) % 2048);

    // Writes: manual, wait, band and trim, preset code and fraction,
    // acquisition step, then forced sub-sampling
    reg_we    = 1'b1;
    case (cycle)
      6:       {reg_addr, reg_wdata} = {3'd0, 8'h01};
      7:       {reg_addr, reg_wdata} = {3'd1, 8'd12};
      8:       {reg_addr, reg_wdata} = {3'd2, 8'h53};
      9:       {reg_addr, reg_wdata} = {3'd3, 8'd80};
      10:      {reg_addr, reg_wdata} = {3'd7, 8'ha5};
      11:      {reg_addr, reg_wdata} = {3'd4, 8'd6};
      40:      {reg_addr, reg_wdata} = {3'd0, 8'h07};
      default: begin
        reg_we    = 1'b0;
        reg_addr  = 3'(cycle);
        reg_wdata = hash[23:16];
      end
    endcase

    // Phase detector: a quarter early, a quarter late, the rest inside
    // with a random sign. Early or late in sub-sampling is a slip, which
    // would end the forced mode, so from cycle 40 every sample is inside.
    early = (cycle >= 20) && (cycle < 40) && (hash[17:16] == 2'd0);
    late  = (cycle >= 20) && (cycle < 40) && (hash[17:16] == 2'd1);
    sign  = (cycle >= 20) && hash[19];
  endtask

  // Every divout edge falls on an odd picosecond, away from every clk edge
  function automatic logic divout_at(input longint absolute_ps);
    if (absolute_ps < DIVOUT_START)
      return 1'b0;
    return ((absolute_ps - DIVOUT_START) / DIVOUT_HALF) % 2 == 0;
  endfunction

  string waves;

  initial begin
    if (!$value$plusargs("start_ps+%d", start_ps))
      start_ps = 0;
    if (!$value$plusargs("stop_ps+%d", stop_ps))
      $fatal(1, "logic_state_tb: no stop_ps");
    if ($value$plusargs("waves+%s", waves)) begin
      $dumpfile(waves);
      $dumpvars(0, dut.u_logic);
    end
  end

  // Reference clock, rising at 10 ns + k * 20 ns
  initial begin
    longint edge_ps;
    #0;
    clk = (start_ps % PERIOD) >= PERIOD / 2;
    for (edge_ps = (start_ps / (PERIOD / 2) + 1) * (PERIOD / 2); edge_ps <= stop_ps;
         edge_ps += PERIOD / 2) begin
      wait_until(edge_ps);
      clk = (edge_ps % PERIOD) >= PERIOD / 2;
    end
  end

  initial begin
    longint cycle;
    #0;
    cycle = cycle_at(start_ps);
    apply_inputs(cycle);
    for (cycle = cycle + 1; cycle * PERIOD + CHANGE_AT <= stop_ps; cycle++) begin
      wait_until(cycle * PERIOD + CHANGE_AT);
      apply_inputs(cycle);
    end
  end

  initial begin
    longint edge_ps;
    #0;
    divout = divout_at(start_ps);
    edge_ps = (start_ps < DIVOUT_START) ? DIVOUT_START
            : DIVOUT_START + ((start_ps - DIVOUT_START) / DIVOUT_HALF + 1) * DIVOUT_HALF;
    for (; edge_ps <= stop_ps; edge_ps += DIVOUT_HALF) begin
      wait_until(edge_ps);
      divout = divout_at(edge_ps);
    end
  end

  // ==========================================================================
  // Record
  // ==========================================================================

  logic [42:0] outputs;

  assign outputs = {reg_rdata, lock, ref_loss, cal_fail, bias_en, band, therm, bin, acq,
                    mode, prop_en, trim, div_en, div_restart, div_gate, div_ratio,
                    loss_clear, gate_en};

  longint change_ps;

  always @(outputs) begin
    change_ps = now_ps();
    $strobe("logic_state_tb change %0d %b", change_ps, outputs);
  end

  // Samples 5 ns after each clk edge
  initial begin
    longint sample_ps;
    #0;
    for (sample_ps = (start_ps / (PERIOD / 2) + 1) * (PERIOD / 2) + PERIOD / 4;
         sample_ps <= stop_ps; sample_ps += PERIOD / 2) begin
      wait_until(sample_ps);
      $display("logic_state_tb sample %0d %b", sample_ps, outputs);
    end
    wait_until(stop_ps);
    $display("logic_state_tb done %0d", now_ps());
    $finish;
  end

endmodule
