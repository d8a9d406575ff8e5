// ----------------------------------------------------------------------------
// pll_seq.sv   Start-up, mode and loss sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_seq (
  input  logic       clk,
  input  logic       enable_sync,
  input  logic       ack_sync,
  input  logic       loss_sync,

  input  logic       ratio_valid,
  input  logic       ratio_changed,
  input  logic       manual,
  input  logic       force_enable,
  input  logic       force_mode,
  input  logic [7:0] start_wait,

  input  logic       lock_found,
  input  logic       lock_lost,
  input  logic       miscount,
  input  logic       fll_divider_on,
  input  logic       fll_wake,
  input  logic       cal_done,
  input  logic       cal_failed,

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
  output logic       gate_en,
  output logic       bias_en,
  output logic       cal_fail,
  output logic       ref_loss,
  output logic       loss_clear,
  output logic       integrate,
  output logic       use_lock_step,
  output logic       load,
  output logic       detect_clear,
  output logic       fll_active,
  output logic       cal_active,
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
  localparam logic [4:0] CLOSE_LIMIT   = 5'd31;

  // ==========================================================================
  // Enable and output-gate shutdown
  // ==========================================================================

  // Once enable falls the logic freezes with the gate request low, and is
  // reset only when the gate reports closed. The time-out covers a ring that
  // is not running, whose gate can never acknowledge and cannot glitch.
  logic       closing;
  logic [4:0] close_count;
  logic       close_done;

  assign close_done = (!ack_sync) || (close_count == CLOSE_LIMIT);
  assign freeze     = run && (closing || !enable_sync);

  always_ff @(posedge clk) begin
    if ((closing || !enable_sync) && close_done)
      run <= 1'b0;
    else if (enable_sync && !closing)
      run <= 1'b1;

    if (!run)
      closing <= 1'b0;
    else if (!enable_sync)
      closing <= 1'b1;

    if (freeze && ack_sync && close_count != CLOSE_LIMIT)
      close_count <= close_count + 5'd1;
    else if (!freeze)
      close_count <= '0;
  end

  assign writes_open = run && enable_sync && !closing;

  // ==========================================================================
  // Next state
  // ==========================================================================

  logic [2:0] state_next;
  logic [7:0] wait_count;
  logic [3:0] loss_count;
  logic       loss_to_start;
  logic       loss_recovered;
  logic       lock_end;

  // The detector clears one cycle after a state change, so its flags are
  // ignored while detect_clear is high.
  assign loss_recovered = (loss_count == LOSS_CHECK_AT) && !loss_sync;
  assign lock_end       = (state == S_LOCK) && ((lock_lost && !detect_clear) || miscount);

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
          state_next = S_START;
        else if (cal_failed)
          state_next = S_FAIL;
        else if (cal_done)
          state_next = S_ACQ;
      S_ACQ:
        if (loss_sync)
          state_next = S_LOSS;
        else if (ratio_changed)
          state_next = S_START;
        else if (lock_found && !detect_clear && !miscount)
          state_next = S_LOCK;
      S_LOCK:
        if (loss_sync)
          state_next = S_LOSS;
        else if (ratio_changed)
          state_next = S_START;
        else if (lock_end)
          state_next = S_ACQ;
      S_LOSS:
        if (loss_recovered)
          state_next = (loss_to_start || ratio_changed) ? S_START : S_ACQ;
      S_FAIL:
        if (ratio_changed && ratio_valid)
          state_next = S_START;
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

  assign forced       = force_enable && !(clear_force && force_mode);
  assign running_next = (state_next == S_ACQ) || (state_next == S_LOCK);

  always_comb begin
    if (running_next)
      mode_next = forced ? force_mode : (state_next == S_LOCK && (settled || mode));
    else if (state_next == S_LOSS)
      mode_next = mode;
    else
      mode_next = 1'b0;

    if (running_next)
      div_en_next = !mode_next || fll_divider_on;
    else if (state_next == S_CAL)
      div_en_next = 1'b1;
    else if (state_next == S_LOSS)
      div_en_next = !mode_next;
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
      loss_to_start <= 1'b0;
      lock          <= 1'b0;
      acq           <= 1'b1;
      mode          <= 1'b0;
      prop_en       <= 1'b0;
      div_en        <= 1'b0;
      div_restart   <= 1'b0;
      gate_en       <= 1'b0;
      bias_en       <= 1'b0;
      cal_fail      <= 1'b0;
      ref_loss      <= 1'b0;
      // Held high in reset so that the refloss latch, whose power-up state
      // is unknown, starts cleared.
      loss_clear    <= 1'b1;
      detect_clear  <= 1'b1;
    end else if (freeze) begin
      gate_en     <= 1'b0;
      div_restart <= 1'b0;
      loss_clear  <= 1'b0;
    end else begin
      state <= state_next;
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

      // Reference loss recovery
      if (state == S_LOSS) begin
        if (loss_count == LOSS_CHECK_AT)
          loss_count <= '0;
        else
          loss_count <= loss_count + 4'd1;
        if (ratio_changed)
          loss_to_start <= 1'b1;
      end else begin
        loss_count    <= '0;
        loss_to_start <= (state == S_START) || (state == S_CAL) || ratio_changed;
      end
      loss_clear <= (state == S_LOSS) && (loss_count == LOSS_CLEAR_AT);

      // Loop outputs
      lock        <= (state_next == S_LOCK);
      acq         <= (state_next == S_LOSS) ? acq : (state_next != S_LOCK);
      mode        <= mode_next;
      prop_en     <= running_next;
      div_en      <= div_en_next;
      div_restart <= div_en_next && (!div_en || (mode && !mode_next) || fll_wake ||
                                     (state_next == S_ACQ && state != S_ACQ));
      bias_en     <= 1'b1;
      cal_fail    <= (state_next == S_FAIL);
      ref_loss    <= loss_sync;

      // Output gate
      if (state_next == S_START || state_next == S_FAIL || state_next == S_CAL)
        gate_en <= 1'b0;
      else if (state_next == S_LOCK)
        gate_en <= 1'b1;

      detect_clear <= !running_next || (state_next != state);
    end
  end

  // ==========================================================================
  // Datapath controls
  // ==========================================================================

  assign integrate     = (state == S_ACQ || state == S_LOCK) && !loss_sync;
  assign use_lock_step = (state == S_LOCK);
  assign load          = (state == S_START) || (state == S_CAL);
  assign fll_active    = (state == S_ACQ || state == S_LOCK) && mode && !freeze;
  assign cal_active    = (state == S_CAL) && !loss_sync && !freeze;
  assign state_report  = freeze ? S_CLOSE : state;

endmodule
