// ----------------------------------------------------------------------------
// pll_lockdet.sv   Lock and loss-of-lock detection
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_lockdet #(
  parameter int LOCK_CYCLES = 64,
  parameter int TOGGLE_RUN  = 16,
  parameter int LOSS_RUN    = 512,
  parameter int LIMIT_HOLD  = 16
) (
  input  logic clk,
  input  logic clear,
  input  logic hold,
  input  logic up,
  input  logic in_window,
  input  logic at_limit,
  output logic lock_found,
  output logic lock_lost,
  output logic limit_held
);

  logic        up_last;
  logic [9:0]  run_length;
  logic [6:0]  inside_count;
  logic [4:0]  limit_count;
  logic        same;
  logic        toggling;

  assign same     = (up == up_last);
  assign toggling = !same || (run_length < 10'(TOGGLE_RUN));

  always_ff @(posedge clk) begin
    if (clear) begin
      up_last      <= up;
      run_length   <= 10'd1;
      inside_count <= '0;
      limit_count  <= '0;
    end else if (!hold) begin
      up_last <= up;

      // Equal-direction run
      if (!same)
        run_length <= 10'd1;
      else if (run_length < 10'(LOSS_RUN))
        run_length <= run_length + 10'd1;

      // Inside and toggling
      if (in_window && toggling) begin
        if (inside_count < 7'(LOCK_CYCLES))
          inside_count <= inside_count + 7'd1;
      end else begin
        inside_count <= '0;
      end

      // DAC at an end code
      if (at_limit) begin
        if (limit_count < 5'(LIMIT_HOLD))
          limit_count <= limit_count + 5'd1;
      end else begin
        limit_count <= '0;
      end
    end
  end

  assign lock_found = (inside_count == 7'(LOCK_CYCLES));
  assign limit_held = (limit_count == 5'(LIMIT_HOLD));
  assign lock_lost  = (run_length == 10'(LOSS_RUN)) || limit_held;

endmodule
