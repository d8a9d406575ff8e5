// ----------------------------------------------------------------------------
// pll_check.sv   Band check at a held end code
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_check (
  input  logic        clk,
  input  logic        active,
  input  logic        top,
  input  logic [4:0]  ratio,
  input  logic [10:0] count,
  output logic        gate,
  output logic        done,
  output logic        outside
);

  localparam logic [1:0] K_SETTLE = 2'd0;
  localparam logic [1:0] K_GATE   = 2'd1;
  localparam logic [1:0] K_READ   = 2'd2;
  localparam logic [1:0] K_DONE   = 2'd3;

  localparam logic [5:0] SETTLE_CYCLES = 6'd4;
  localparam logic [5:0] GATE_CYCLES   = 6'd16;
  localparam logic [5:0] READ_CYCLES   = 6'd3;
  localparam logic [1:0] ATTEMPTS      = 2'd3;

  logic [1:0]  step;
  logic [5:0]  timer;
  logic [11:0] target;

  assign target = 12'(ratio) << 5;

  // ==========================================================================
  // Two 16-cycle halves
  // ==========================================================================

  // A missing reference edge that does not trip the loss detector stretches
  // one half by about N ring cycles, so halves that differ by more than N/2
  // are counted again. After the third disagreement in a row the target is
  // taken as inside, so acquisition resumes and the held end code starts
  // another check.
  logic        second_half;
  logic [10:0] first_half;
  logic [1:0]  retries;
  logic        halves_agree;
  logic [11:0] count_total;

  pll_halves u_halves (.first_half(first_half), .count(count), .ratio(ratio),
                       .agree(halves_agree), .total(count_total));

  always_ff @(posedge clk) begin
    if (!active) begin
      step        <= K_SETTLE;
      timer       <= '0;
      gate        <= 1'b0;
      outside     <= 1'b0;
      second_half <= 1'b0;
      first_half  <= '0;
      retries     <= '0;
    end else begin
      timer <= timer + 6'd1;
      case (step)
        K_SETTLE:
          if (timer == SETTLE_CYCLES - 6'd1) begin
            timer <= '0;
            gate  <= 1'b1;
            step  <= K_GATE;
          end

        K_GATE:
          if (timer == GATE_CYCLES - 6'd1) begin
            timer <= '0;
            gate  <= 1'b0;
            step  <= K_READ;
          end

        K_READ:
          if (timer == READ_CYCLES - 6'd1) begin
            timer       <= '0;
            step        <= K_SETTLE;
            second_half <= !second_half;
            first_half  <= count;
            if (second_half && !halves_agree) begin
              retries <= retries + 2'd1;
              if (retries == ATTEMPTS - 2'd1)
                step <= K_DONE;
            end else if (second_half) begin
              // Outside when even the end code cannot reach the target
              outside <= top ? (count_total < target) : (count_total > target);
              step    <= K_DONE;
            end
          end

        default:
          timer <= timer;
      endcase
    end
  end

  assign done = (step == K_DONE);

endmodule
