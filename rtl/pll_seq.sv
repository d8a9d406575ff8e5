// ----------------------------------------------------------------------------
// pll_seq.sv   Start-up, mode and loss sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_seq (
  input  logic       clk,
  input  logic       enable_sync,
  input  logic       ack_sync,
  input  logic       loss_sync,
  input  logic       loss_held,

  input  logic       ratio_valid,
  input  logic       ratio_changed,
  input  logic       manual,
  input  logic       force_enable,
  input  logic       force_mode,
  input  logic [7:0] start_wait,

  input  logic       lock_found,
  input  logic       lock_lost,
  input  logic       limit_held,
  input  logic       miscount,
  input  logic       fll_divider_on,
  input  logic       fll_wake,
  input  logic       cal_done,
  input  logic       cal_failed,
  input  logic       check_done,
  input  logic       check_outside,

  output logic       run,
  output logic       freeze,
  output logic       writes_open,
  output logic [2:0] state,
  output logic [2:0] state_report,
  output logic       lock,
  output logic       acq,
  output logic       mode,
  output logic       prop_en,
  output logic       div_en,
  output logic       div_restart,
  output logic       gate_request,
  output logic       bias_en,
  output logic       cal_fail,
  output logic       ref_loss,
  output logic       loss_clear,
  output logic       integrate,
  output logic       use_lock_step,
  output logic       load,
  output logic       detect_clear,
  output logic       detect_hold,
  output logic       fll_active,
  output logic       cal_restart,
  output logic       cal_active,
  output logic       check_active,
  output logic       clear_force
);

  // ==========================================================================
  // States
  // ==========================================================================

  localparam logic [2:0] S_OFF   = 3'd0;
  localparam logic [2:0] S_START = 3'd1;
  localparam logic [2:0] S_CAL   = 3'd2;
  localparam logic [2:0] S_ACQ   = 3'd3;
  localparam logic [2:0] S_LOCK  = 3'd4;
  localparam logic [2:0] S_LOSS  = 3'd5;
  localparam logic [2:0] S_FAIL  = 3'd6;
  localparam logic [2:0] S_CLOSE = 3'd7;

  localparam logic [7:0] START_MIN     = 8'd4;
  localparam logic [3:0] LOSS_CLEAR_AT = 4'd7;
  localparam logic [3:0] LOSS_CHECK_AT = 4'd11;

  // ==========================================================================
  // Output gate closing
  // ==========================================================================

  // closed_for is a history of the request as seen here, so it needs no
  // reset: four cycles after enable is seen low it reads all ones, whatever
  // the power-up state and whatever gate_ack does. Enable low has already
  // taken gate_en down at the pin two cycles before enable_sync, so ack_sync
  // can be trusted at once. A request dropped by the sequencer waits two
  // cycles for ack_sync to catch up.
  logic [3:0] closed_for;
  logic       gate_quiet;
  logic       released;

  always_ff @(posedge clk)
    closed_for <= {closed_for[2:0], !(gate_request && enable_sync)};

  assign gate_quiet = !ack_sync || (&closed_for);
  assign released   = (&closed_for[1:0]) && gate_quiet;

  // ==========================================================================
  // Enable
  // ==========================================================================

  // Once enable falls the logic freezes with the gate request low, and is
  // reset when the gate has closed. A short dip still resets.
  logic closing;

  assign freeze = run && (closing || !enable_sync);

  always_ff @(posedge clk) begin
    if ((closing || !enable_sync) && gate_quiet)
      run <= 1'b0;
    else if (enable_sync && !closing)
      run <= 1'b1;

    if (!run)
      closing <= 1'b0;
    else if (!enable_sync)
      closing <= 1'b1;
  end

  assign writes_open = run && enable_sync && !closing;

  // ==========================================================================
  // Next state
  // ==========================================================================

  logic [2:0] state_next;
  logic [7:0] wait_count;
  logic [3:0] loss_count;
  logic [2:0] loss_return;
  logic       loss_restart;
  logic       loss_recovered;
  logic       lock_end;
  logic       checking;
  logic       check_end;
  logic       band_restart;
  logic       restarted;
  logic       close_to_fail;

  // The detector clears one cycle after a state change, so its flags are
  // ignored while detect_clear is high.
  assign loss_recovered = (loss_count == LOSS_CHECK_AT) && !loss_sync;
  assign lock_end       = (state == S_LOCK) && ((lock_lost && !detect_clear) || miscount);
  assign check_end      = checking && check_done;
  assign band_restart   = check_end && check_outside;

  always_comb begin
    state_next = state;
    case (state)
      S_OFF:
        state_next = S_START;
      S_START:
        if (loss_sync)
          state_next = S_LOSS;
        else if (wait_count >= start_wait && wait_count >= START_MIN)
          state_next = !ratio_valid ? S_FAIL : (manual ? S_ACQ : S_CAL);
      S_CAL:
        if (loss_sync)
          state_next = S_LOSS;
        else if (ratio_changed)
          state_next = S_CLOSE;
        else if (cal_failed)
          state_next = S_FAIL;
        else if (cal_done)
          state_next = S_ACQ;
      S_ACQ:
        if (loss_sync)
          state_next = S_LOSS;
        else if (ratio_changed || band_restart)
          state_next = S_CLOSE;
        else if (lock_found && !checking && !detect_clear && !miscount)
          state_next = S_LOCK;
      S_LOCK:
        if (loss_sync)
          state_next = S_LOSS;
        else if (ratio_changed)
          state_next = S_CLOSE;
        else if (lock_end)
          state_next = S_ACQ;
      S_LOSS:
        if (loss_recovered)
          state_next = (loss_restart || ratio_changed) ? S_CLOSE : loss_return;
      S_FAIL:
        if (loss_sync)
          state_next = S_LOSS;
        else if (ratio_changed && ratio_valid)
          state_next = S_CLOSE;
      S_CLOSE:
        if (released)
          state_next = close_to_fail ? S_FAIL : S_START;
      default:
        state_next = S_OFF;
    endcase
  end

  // Forced sub-sampling ends on a miscount, on a loss of lock and on a
  // reference loss, so that the loop always returns to the divider window.
  assign clear_force = run && !freeze &&
                       (((state == S_ACQ || state == S_LOCK) && miscount) ||
                        lock_end || (state_next == S_LOSS && state != S_LOSS));

  // ==========================================================================
  // Next outputs
  // ==========================================================================

  // Sub-sampling follows lock only after the mirror filter has settled.
  // Releasing the bypass leaves the filter holding the modulator's last
  // instantaneous code, up to two LSB off its mean, and that step must decay
  // in the mode that brackets the locked edge.
  localparam logic [4:0] SETTLE_CYCLES = 5'd16;

  logic [4:0] settle_count;
  logic       settled;

  assign settled = (state == S_LOCK) && (settle_count == SETTLE_CYCLES);

  logic forced;
  logic mode_next;
  logic div_en_next;
  logic running_next;
  logic checking_next;

  assign forced        = force_enable && !(clear_force && force_mode);
  assign running_next  = (state_next == S_ACQ) || (state_next == S_LOCK);
  assign checking_next = (state == S_ACQ) && (state_next == S_ACQ) &&
                         (checking ? !check_done : (limit_held && !detect_clear));

  always_comb begin
    if (running_next)
      mode_next = forced ? force_mode : (state_next == S_LOCK && (settled || mode));
    else if (state_next == S_LOSS)
      mode_next = mode;
    else
      mode_next = 1'b0;

    // The end-code check counts on the divider, so it runs in any mode
    if (checking_next)
      div_en_next = 1'b1;
    else if (running_next)
      div_en_next = !mode_next || fll_divider_on;
    else if (state_next == S_CAL)
      div_en_next = 1'b1;
    else if (state_next == S_LOSS)
      div_en_next = div_en && !mode_next;
    else
      div_en_next = 1'b0;
  end

  // ==========================================================================
  // Registers
  // ==========================================================================

  always_ff @(posedge clk) begin
    if (!run) begin
      state         <= S_OFF;
      settle_count  <= '0;
      wait_count    <= '0;
      loss_count    <= '0;
      loss_return   <= S_START;
      loss_restart  <= 1'b0;
      checking      <= 1'b0;
      restarted     <= 1'b0;
      close_to_fail <= 1'b0;
      lock          <= 1'b0;
      acq           <= 1'b1;
      mode          <= 1'b0;
      prop_en       <= 1'b0;
      div_en        <= 1'b0;
      div_restart   <= 1'b0;
      gate_request  <= 1'b0;
      bias_en       <= 1'b0;
      cal_fail      <= 1'b0;
      ref_loss      <= 1'b0;
      // Held high in reset so that the refloss latch, whose power-up state
      // is unknown, starts cleared.
      loss_clear    <= 1'b1;
      detect_clear  <= 1'b1;
    end else if (freeze) begin
      gate_request <= 1'b0;
      div_restart  <= 1'b0;
      loss_clear   <= 1'b0;
    end else begin
      state    <= state_next;
      checking <= checking_next;
      if (state == S_LOCK && state_next == S_LOCK) begin
        if (settle_count != SETTLE_CYCLES)
          settle_count <= settle_count + 5'd1;
      end else begin
        settle_count <= '0;
      end

      // Start wait
      if (state == S_START && wait_count != 8'hff)
        wait_count <= wait_count + 8'd1;
      else if (state != S_START)
        wait_count <= '0;

      // Reference loss, and the state to resume after it
      if (state == S_LOSS) begin
        if (loss_count == LOSS_CHECK_AT)
          loss_count <= '0;
        else
          loss_count <= loss_count + 4'd1;
        if (ratio_changed)
          loss_restart <= 1'b1;
      end else begin
        loss_count   <= '0;
        loss_restart <= ratio_changed;
        loss_return  <= (state == S_LOCK) ? S_ACQ : state;
      end
      loss_clear <= (state == S_LOSS) && (loss_count == LOSS_CLEAR_AT);

      // End-code restarts, the second without a lock between fails
      if (state_next == S_LOCK || ratio_changed)
        restarted <= 1'b0;
      else if (band_restart)
        restarted <= 1'b1;
      if (state_next == S_CLOSE && state != S_CLOSE)
        close_to_fail <= band_restart && restarted && !ratio_changed;

      // Loop outputs
      lock        <= (state_next == S_LOCK);
      acq         <= (state_next == S_LOSS) ? acq : (state_next != S_LOCK);
      mode        <= mode_next;
      prop_en     <= running_next && !checking_next;
      div_en      <= div_en_next;
      div_restart <= div_en_next && (!div_en || (mode && !mode_next) || fll_wake ||
                                     (state_next == S_ACQ && (state != S_ACQ || check_end)));
      bias_en     <= 1'b1;
      cal_fail    <= (state_next == S_FAIL) || (cal_fail && state_next == S_LOSS);
      ref_loss    <= loss_sync;

      // Output gate
      if (state_next == S_START || state_next == S_FAIL || state_next == S_CAL ||
          state_next == S_CLOSE)
        gate_request <= 1'b0;
      else if (state_next == S_LOCK)
        gate_request <= 1'b1;

      detect_clear <= !running_next || (state_next != state) || check_end;
    end
  end

  // ==========================================================================
  // Datapath controls
  // ==========================================================================

  // Decisions stop while loss_held carries the dropout, which masks the
  // returning edge's own decision, until loss_sync takes the loop out of
  // its state.
  assign integrate     = (state == S_ACQ || state == S_LOCK) && !loss_sync && !loss_held &&
                         !checking;
  assign use_lock_step = (state == S_LOCK);
  assign cal_restart   = !run || (state == S_START);
  assign cal_active    = run && (state == S_CAL) && !loss_sync && !loss_held && !freeze;
  assign load          = (state == S_START) || cal_active;
  assign check_active  = run && checking && !freeze;
  assign detect_hold   = freeze || checking || loss_sync || loss_held;
  assign fll_active    = (state == S_ACQ || state == S_LOCK) && mode && !freeze &&
                         !loss_sync && !loss_held;
  assign state_report  = freeze ? S_CLOSE : state;

endmodule
