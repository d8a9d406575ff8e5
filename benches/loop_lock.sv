// ----------------------------------------------------------------------------
// loop_lock.sv   Logic taken to lock in sub-sampling mode
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module loop_lock;

  `include "loop_logic_pins.svh"

  // ==========================================================================
  // Target
  // ==========================================================================

  localparam logic [2:0] ADDR_CONTROL   = 3'd0;
  localparam logic [2:0] ADDR_WAIT      = 3'd1;
  localparam logic [2:0] ADDR_BAND      = 3'd2;
  localparam logic [2:0] ADDR_PRESET    = 3'd3;
  localparam logic [2:0] ADDR_STEP_ACQ  = 3'd4;
  localparam logic [2:0] ADDR_STEP_LOCK = 3'd5;
  localparam logic [2:0] ADDR_CODE      = 3'd7;
  localparam logic [2:0] S_LOCK         = 3'd4;
  localparam int         FRACTION_BITS  = 13;
  localparam int         ACC_MAX        = (1 << (FRACTION_BITS + 7)) - 1;
  localparam int         CYCLES         = 600;

  int target_band;
  int target_trim;
  int target_acc;
  int target_phase;
  int lock_step;

  initial begin
    if (!$value$plusargs("band+%d", target_band) || !$value$plusargs("trim+%d", target_trim) ||
        !$value$plusargs("acc+%d", target_acc) || !$value$plusargs("fll_phase_max+%d", target_phase))
      $fatal(1, "loop_lock: error: give +band+ +trim+ +acc+ +fll_phase_max+");
    if (target_band < 0 || target_band > 7 || target_trim < 0 || target_trim > 15 ||
        target_acc < 0 || target_acc > ACC_MAX || target_phase < 0 || target_phase > 63)
      $fatal(1, "loop_lock: error: target out of range");
  end

  // Lock step that calibration would give at the target's trim, from the
  // register's default and the RTL's own trim law
  logic [8:0] target_scale;

  pll_trim_law u_target_law (.trim(4'(target_trim)), .scale(target_scale));

  // ==========================================================================
  // Reference, divider and gate
  // ==========================================================================

  // reference timing of the loop runs: rising at 5 ns + k * 20 ns
  always begin
    #5 clk = 1'b1;
    #10 clk = 1'b0;
    #5;
  end

  // In lock every divout edge comes about a ring cycle before clk rises.
  always begin
    #3.75 divout = 1'b1;
    #10 divout = 1'b0;
    #6.25;
  end

  always @(posedge clk)
    gate_ack <= gate_en;

  // Decisions hold the accumulator at the target: up below it, down at it.
  // The signs then toggle, every sample is inside, and lock is found.
  always @(posedge clk) begin
    #1;
    sign = (int'(dut.u_logic.u_integrator.acc) >= target_acc);
  end

  // ==========================================================================
  // Sequence
  // ==========================================================================

  function automatic bit at_target();
    return dut.u_logic.u_seq.state == S_LOCK && dut.u_logic.mode && !dut.u_logic.div_en &&
           dut.u_logic.u_seq.settle_count == 5'd16 &&
           int'(dut.u_logic.u_fll.phase) <= target_phase &&
           int'(dut.u_logic.u_integrator.acc) == target_acc &&
           int'(dut.u_logic.step) == lock_step &&
           dut.u_logic.band == 3'(target_band) && dut.u_logic.trim == 4'(target_trim);
  endfunction

  bit switched;

  initial begin
    #0;
    repeat (10) @(negedge clk);
    enable = 1'b1;
    repeat (3) @(negedge clk);
    lock_step = (int'(dut.u_logic.reg_step_lock) * int'(target_scale) + 128) >> 8;
    if (lock_step < 1)
      lock_step = 1;
    write(ADDR_CONTROL, 8'd1);
    write(ADDR_BAND, 8'(target_band << 4 | target_trim));
    write(ADDR_PRESET, 8'(target_acc >> FRACTION_BITS));
    write(ADDR_CODE, 8'((target_acc >> (FRACTION_BITS - 8)) & 255));
    // Acquisition at its least step, then one unit a step in lock, so the
    // accumulator reaches every target exactly
    write(ADDR_STEP_ACQ, 8'd1);
    write(ADDR_STEP_LOCK, 8'd1);
    write(ADDR_WAIT, 8'd4);

    // With a unit step the accumulator runs T-2, T-1, T, T+1, T, T-1 around
    // the target T, because a decision is added two edges after its sample.
    // The lock step is written where T-2 is seen, so that its first step is
    // added to T, and the accumulator then meets T twice in every six
    // cycles. Ready once the logic has made its own switch to sub-sampling,
    // the FLL's next wake is more than a run away and the accumulator is at
    // the target with the lock step in use.
    switched = 1'b0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #1;
      if (!switched && dut.u_logic.u_seq.state == S_LOCK && dut.u_logic.mode &&
          int'(dut.u_logic.u_integrator.acc) == target_acc - 2) begin
        switched = 1'b1;
        write(ADDR_STEP_LOCK, 8'(lock_step));
      end
      if (switched && at_target()) begin
        $display("loop_lock: ready at %0d ps", longint'($realtime * 1000.0) - 1000);
        #20;
        $finish;
      end
    end
    $fatal(1, "loop_lock: error: no lock at the target after %0d cycles", CYCLES);
  end

endmodule
