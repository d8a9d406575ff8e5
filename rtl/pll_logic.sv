// ----------------------------------------------------------------------------
// pll_logic.sv   Reference-rate control logic of laostep-pll
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_logic (
  input  logic        clk,
  input  logic        enable,
  input  logic [4:0]  ratio,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        sign,
  input  logic        early,
  input  logic        late,
  input  logic [10:0] count,
  input  logic        divout,
  input  logic        loss,
  input  logic        gate_ack,

  output logic [7:0]  reg_rdata,
  output logic        lock,
  output logic        ref_loss,
  output logic        cal_fail,
  output logic        bias_en,
  output logic [2:0]  band,
  output logic [6:0]  therm,
  output logic [3:0]  bin,
  output logic        acq,
  output logic        mode,
  output logic        prop_en,
  output logic [3:0]  trim,
  output logic        div_en,
  output logic        div_restart,
  output logic        div_gate,
  output logic [4:0]  div_ratio,
  output logic        loss_clear,
  output logic        gate_en
);

  // ==========================================================================
  // Input capture
  // ==========================================================================

  logic enable_sync;
  logic ack_sync;
  logic loss_sync;

  // Enable dip
  // A dip between two clock edges never reaches enable_sync, so enable low
  // also sets a flag at once, which then crosses two flops. The sequencer
  // sees it two edges after the dip, as it sees a longer low, which is the
  // latency the gate acknowledge relies on. The flag clears while the logic
  // is in reset.
  logic run;
  logic dip;
  logic dip_meta;
  logic dip_sync;
  logic enable_seen;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable)
      dip <= 1'b1;
    else if (!run)
      dip <= 1'b0;
  end

  always_ff @(posedge clk) begin
    dip_meta <= run && dip;
    dip_sync <= run && dip_meta;
  end

  assign enable_seen = enable_sync && !dip_sync;

  pll_sync u_enable_sync (.clk(clk), .d(enable),   .q(enable_sync));
  pll_sync u_ack_sync    (.clk(clk), .d(gate_ack), .q(ack_sync));
  pll_sync u_loss_sync   (.clk(clk), .d(loss),     .q(loss_sync));

  // The sampling path updates sign, early and late at the sampling instant,
  // which coincides with clk rising. They are taken on clk falling instead,
  // in the middle of their valid time.
  logic sign_fall;
  logic early_fall;
  logic late_fall;

  // The loss latch is set while the reference is missing, so the falling
  // edge after the first returning edge sees it settled.
  logic loss_fall;

  always_ff @(negedge clk) begin
    sign_fall  <= sign;
    early_fall <= early;
    late_fall  <= late;
    loss_fall  <= loss;
  end

  // Every falling-edge sample is taken again on clk rising, so no logic
  // hangs on a half-cycle path. The decision is one cycle later, and the
  // loss sample still masks the first returning edge's decision, which
  // is delayed with it.
  logic sign_held;
  logic early_held;
  logic late_held;
  logic loss_held;

  always_ff @(posedge clk) begin
    sign_held  <= sign_fall;
    early_held <= early_fall;
    late_held  <= late_fall;
    loss_held  <= loss_fall;
  end

  logic up;
  logic in_window;

  assign up        = early_held || (!late_held && !sign_held);
  assign in_window = !early_held && !late_held;

  // Slip in sub-sampling
  // The decision in hand was sampled two edges ago, in the mode that the
  // sampling path had retimed one cycle before that, so the mode is delayed
  // twice to match it. Early or late against the ring's own tap in
  // sub-sampling is a slip, which counts as a miscount.
  logic mode_sampled;
  logic mode_held;
  logic slip;
  logic fll_miscount;
  logic miscount;

  always_ff @(posedge clk) begin
    mode_sampled <= mode;
    mode_held    <= mode_sampled;
  end

  assign slip     = mode_held && !in_window && !loss_sync && !loss_held;
  assign miscount = fll_miscount || slip;

  // ==========================================================================
  // Ratio
  // ==========================================================================

  logic ratio_valid;
  logic ratio_changed;

  pll_ratio u_ratio (
    .clk          (clk),
    .run          (run),
    .ratio        (ratio),
    .ratio_active (div_ratio),
    .valid        (ratio_valid),
    .changed      (ratio_changed)
  );

  // ==========================================================================
  // Registers
  // ==========================================================================

  // Accumulator and step widths
  localparam int ACC_BITS      = 20;
  localparam int FRACTION_BITS = 13;
  localparam int STEP_BITS     = 13;

  logic       writes_open;
  logic       clear_force;
  logic [7:0] status;
  logic [6:0] code;
  logic       manual;
  logic       force_enable;
  logic       force_mode;
  logic [7:0] start_wait;
  logic [2:0] reg_band;
  logic [3:0] reg_trim;
  logic [6:0] reg_preset;
  logic [7:0] reg_preset_fraction;
  logic [7:0] reg_step_acquire;
  logic [7:0] reg_step_lock;
  logic [ACC_BITS-1:0] acc;

  pll_regs u_regs (
    .clk          (clk),
    .run          (run),
    .write_enable (reg_we && writes_open),
    .address      (reg_addr),
    .write_data   (reg_wdata),
    .clear_force  (clear_force),
    .status       (status),
    .band_active  (band),
    .trim_active  (trim),
    .code_active  (acc[ACC_BITS-1 -: 7]),
    .read_data    (reg_rdata),
    .manual       (manual),
    .force_enable (force_enable),
    .force_mode   (force_mode),
    .start_wait   (start_wait),
    .band         (reg_band),
    .trim         (reg_trim),
    .preset       (reg_preset),
    .preset_fraction (reg_preset_fraction),
    .step_acquire (reg_step_acquire),
    .step_lock    (reg_step_lock)
  );

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic       freeze;
  logic       gate_request;
  logic [2:0] state;
  logic [2:0] state_report;
  logic       integrate;
  logic       use_lock_step;
  logic       load;
  logic       detect_clear;
  logic       detect_hold;
  logic       fll_active;
  logic       cal_restart;
  logic       cal_active;
  logic       check_active;
  logic       check_done;
  logic       check_outside;
  logic       lock_found;
  logic       lock_lost;
  logic       limit_held;
  logic       fll_divider_on;
  logic       fll_wake;
  logic       cal_done;
  logic       cal_failed;

  pll_seq u_seq (
    .clk            (clk),
    .enable_sync    (enable_seen),
    .ack_sync       (ack_sync),
    .loss_sync      (loss_sync),
    .loss_held      (loss_held),
    .ratio_valid    (ratio_valid),
    .ratio_changed  (ratio_changed),
    .manual         (manual),
    .force_enable   (force_enable),
    .force_mode     (force_mode),
    .start_wait     (start_wait),
    .lock_found     (lock_found),
    .lock_lost      (lock_lost),
    .limit_held     (limit_held),
    .miscount       (miscount),
    .fll_divider_on (fll_divider_on),
    .fll_wake       (fll_wake),
    .cal_done       (cal_done),
    .cal_failed     (cal_failed),
    .check_done     (check_done),
    .check_outside  (check_outside),
    .run            (run),
    .freeze         (freeze),
    .writes_open    (writes_open),
    .state          (state),
    .state_report   (state_report),
    .lock           (lock),
    .acq            (acq),
    .mode           (mode),
    .prop_en        (prop_en),
    .div_en         (div_en),
    .div_restart    (div_restart),
    .gate_request   (gate_request),
    .bias_en        (bias_en),
    .cal_fail       (cal_fail),
    .ref_loss       (ref_loss),
    .loss_clear     (loss_clear),
    .integrate      (integrate),
    .use_lock_step  (use_lock_step),
    .load           (load),
    .detect_clear   (detect_clear),
    .detect_hold    (detect_hold),
    .fll_active     (fll_active),
    .cal_restart    (cal_restart),
    .cal_active     (cal_active),
    .check_active   (check_active),
    .clear_force    (clear_force)
  );

  assign status = {acq, state_report, mode, cal_fail, ref_loss, lock};

  // Enable low takes the request away at once, without a clock. It comes
  // back only after the pin has been high for two edges while the
  // sequencer runs, so a short dip cannot reopen the gate while the logic
  // resets. Band, DAC and bias hold until the sequencer has seen the gate
  // close.
  logic allow_meta;
  logic allow_sync;
  logic gate_allowed;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      allow_meta   <= 1'b0;
      allow_sync   <= 1'b0;
      gate_allowed <= 1'b0;
    end else begin
      allow_meta   <= 1'b1;
      allow_sync   <= allow_meta;
      gate_allowed <= allow_sync && writes_open;
    end
  end

  assign gate_en = gate_request && gate_allowed && enable;

  // ==========================================================================
  // Calibration
  // ==========================================================================

  logic [2:0] cal_band;
  logic [6:0] cal_code;
  logic [3:0] cal_trim;
  logic       cal_gate;
  logic       check_gate;

  pll_cal u_cal (
    .clk     (clk),
    .restart (cal_restart),
    .active  (cal_active),
    .ratio   (div_ratio),
    .count   (count),
    .band    (cal_band),
    .code    (cal_code),
    .trim    (cal_trim),
    .gate    (cal_gate),
    .done    (cal_done),
    .failed  (cal_failed)
  );

  // Band check at an end code in acquisition
  pll_check u_check (
    .clk     (clk),
    .active  (check_active),
    .top     (acc[ACC_BITS-1]),
    .ratio   (div_ratio),
    .count   (count),
    .gate    (check_gate),
    .done    (check_done),
    .outside (check_outside)
  );

  assign div_gate = cal_gate || check_gate;

  // ==========================================================================
  // Band, trim and integral steps in use
  // ==========================================================================

  localparam logic [2:0] S_START    = 3'd1;
  localparam logic [2:0] BAND_RESET = 3'd4;
  localparam logic [3:0] TRIM_RESET = 4'd8;

  logic                 scaled;
  logic [8:0]           trim_scale;
  logic [7:0]           step_register;
  logic [8:0]           step_scaled;
  logic [STEP_BITS-1:0] step;

  always_ff @(posedge clk) begin
    if (!run) begin
      band   <= BAND_RESET;
      trim   <= TRIM_RESET;
      scaled <= 1'b0;
    end else if (!freeze) begin
      if (state == S_START) begin
        band   <= reg_band;
        trim   <= reg_trim;
        scaled <= !manual;
      end else if (cal_active) begin
        band <= cal_band;
        if (cal_done)
          trim <= cal_trim;
      end
    end
  end

  // Calibrated steps follow the measured Gm against trim, relative to
  // trim 8. A scaled step is never below one, so the integral path acts at
  // every trim.
  pll_trim_law u_law (.trim(trim), .scale(trim_scale));

  function automatic logic [8:0] scale_step(input logic [7:0] value, input logic [8:0] scale);
    logic [16:0] product;
    product = 17'(value) * 17'(scale) + 17'd128;
    if (value == 8'd0)
      return 9'd0;
    else if (product[16:8] == 9'd0)
      return 9'd1;
    else
      return product[16:8];
  endfunction

  assign step_register = use_lock_step ? reg_step_lock : reg_step_acquire;
  assign step_scaled   = scaled ? scale_step(step_register, trim_scale) : 9'(step_register);

  // Step register
  // The select and the multiply end here, so the step reaches the
  // accumulator one cycle after the state and trim that chose it. The
  // acquisition step counts in 1/512 LSB, sixteen accumulator units.
  always_ff @(posedge clk) begin
    if (!run)
      step <= '0;
    else
      step <= use_lock_step ? STEP_BITS'(step_scaled) : STEP_BITS'({step_scaled, 4'd0});
  end

  // ==========================================================================
  // Integral path
  // ==========================================================================

  logic at_limit;

  pll_integrator #(
    .ACC_BITS      (ACC_BITS),
    .FRACTION_BITS (FRACTION_BITS),
    .STEP_BITS     (STEP_BITS)
  ) u_integrator (
    .clk       (clk),
    .run       (run),
    .hold      (freeze),
    .load      (load),
    .load_code (cal_active ? cal_code : reg_preset),
    .load_fraction (cal_active ? 8'd0 : reg_preset_fraction),
    .integrate (integrate),
    .up        (up),
    .step      (step),
    .acc       (acc),
    .at_limit  (at_limit)
  );

  pll_dsm #(
    .ACC_BITS      (ACC_BITS),
    .FRACTION_BITS (FRACTION_BITS)
  ) u_dsm (
    .clk   (clk),
    .run   (run),
    .hold  (freeze),
    .acc   (acc),
    .code  (code),
    .therm (therm),
    .bin   (bin)
  );

  // ==========================================================================
  // Lock detection and FLL
  // ==========================================================================

  pll_lockdet u_lockdet (
    .clk        (clk),
    .clear      (detect_clear),
    .hold       (detect_hold),
    .up         (up),
    .in_window  (in_window),
    .at_limit   (at_limit),
    .lock_found (lock_found),
    .lock_lost  (lock_lost),
    .limit_held (limit_held)
  );

  logic [5:0] fll_edges;

  pll_fll u_fll (
    .clk        (clk),
    .run        (run),
    .divout     (divout),
    .active     (fll_active),
    .divider_on (fll_divider_on),
    .wake       (fll_wake),
    .miscount   (fll_miscount),
    .edges      (fll_edges)
  );

endmodule
