// ----------------------------------------------------------------------------
// pll_cal.sv   Band search, gain count, preset and trim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_cal #(
  // Set to 0 if a higher band code gives a higher frequency
  parameter bit         BAND_SLOWS   = 1'b1,
  // Counted gain over 64 codes as a share of the target count, times 256
  parameter logic [7:0] GAIN_NOMINAL = 8'd33
) (
  input  logic        clk,
  input  logic        active,
  input  logic [4:0]  ratio,
  input  logic [10:0] count,
  output logic [2:0]  band,
  output logic [6:0]  code,
  output logic [3:0]  trim,
  output logic        gate,
  output logic        done,
  output logic        failed
);

  // ==========================================================================
  // Steps
  // ==========================================================================

  localparam logic [2:0] C_SETTLE = 3'd0;
  localparam logic [2:0] C_GATE   = 3'd1;
  localparam logic [2:0] C_READ   = 3'd2;
  localparam logic [2:0] C_DIVIDE = 3'd3;
  localparam logic [2:0] C_TRIM   = 3'd4;
  localparam logic [2:0] C_DONE   = 3'd5;
  localparam logic [2:0] C_FAIL   = 3'd6;
  localparam logic [2:0] C_ROUND  = 3'd7;

  localparam logic [1:0] P_SEARCH = 2'd0;
  localparam logic [1:0] P_LOW    = 2'd1;
  localparam logic [1:0] P_HIGH   = 2'd2;

  localparam logic [6:0] SETTLE_CYCLES = 7'd4;
  localparam logic [6:0] READ_CYCLES   = 7'd3;
  localparam logic [6:0] SEARCH_GATE   = 7'd32;
  localparam logic [6:0] GAIN_GATE     = 7'd64;
  localparam logic [6:0] CODE_SEARCH   = 7'd64;
  localparam logic [6:0] CODE_LOW      = 7'd32;
  localparam logic [6:0] CODE_HIGH     = 7'd96;
  localparam int         PRESET_MIN    = 8;
  localparam int         PRESET_MAX    = 119;

  logic [2:0]  step;
  logic [1:0]  phase;
  logic [1:0]  bit_index;
  logic [2:0]  band_result;
  logic        moved;
  logic [6:0]  timer;
  logic [10:0] count_low;

  logic [11:0] target_search;
  logic [12:0] target_gain;
  logic        search_keep;

  assign target_search = 12'(ratio) << 5;
  assign target_gain   = 13'(ratio) << 6;
  assign search_keep   = BAND_SLOWS ? ({1'b0, count} >= target_search)
                                    : ({1'b0, count} <= target_search);

  // ==========================================================================
  // Preset division
  // ==========================================================================

  // preset = 32 + 64 * (target - low) / (high - low), rounded, by a
  // restoring divider of one bit a cycle on magnitudes.
  logic signed [13:0] offset;
  logic        [11:0] slope;
  logic        [12:0] remainder;
  logic        [19:0] quotient;
  logic        [4:0]  divide_count;
  logic               negative;
  logic signed [21:0] preset_full;
  logic        [13:0] trial;

  assign offset = $signed({1'b0, target_gain}) - $signed({3'b000, count_low});
  assign trial  = {remainder, quotient[19]} - {2'd0, slope};

  assign preset_full = 22'sd32 + (negative ? -$signed({2'b00, quotient})
                                            :  $signed({2'b00, quotient}));

  // ==========================================================================
  // Trim search
  // ==========================================================================

  // Gm scales as (15 + 2 * trim) / 30. The first trim whose half-step-up
  // scale times the counted gain reaches the nominal gain is the nearest,
  // so slope * (16 + 2 * trim) * 256 is compared with 30 * nominal * target.
  logic [17:0] trim_sum;
  logic [17:0] trim_goal;

  assign trim_goal = 18'(30 * int'(GAIN_NOMINAL)) * 18'(ratio);

  // ==========================================================================
  // Sequence
  // ==========================================================================

  always_ff @(posedge clk) begin
    if (!active) begin
      step         <= C_SETTLE;
      phase        <= P_SEARCH;
      bit_index    <= 2'd2;
      band_result  <= 3'd0;
      band         <= 3'b100;
      code         <= CODE_SEARCH;
      trim         <= 4'd0;
      moved        <= 1'b0;
      timer        <= '0;
      gate         <= 1'b0;
      count_low    <= '0;
      slope        <= '0;
      remainder    <= '0;
      quotient     <= '0;
      divide_count <= '0;
      negative     <= 1'b0;
      trim_sum     <= '0;
    end else begin
      timer <= timer + 7'd1;

      case (step)
        C_SETTLE:
          if (timer == SETTLE_CYCLES - 7'd1) begin
            timer <= '0;
            gate  <= 1'b1;
            step  <= C_GATE;
          end

        C_GATE:
          if (timer == ((phase == P_SEARCH) ? SEARCH_GATE : GAIN_GATE) - 7'd1) begin
            timer <= '0;
            gate  <= 1'b0;
            step  <= C_READ;
          end

        C_READ:
          if (timer == READ_CYCLES - 7'd1) begin
            timer <= '0;
            step  <= C_SETTLE;
            case (phase)
              P_SEARCH: begin
                if (search_keep)
                  band_result <= band;
                if (bit_index == 2'd0) begin
                  band  <= search_keep ? band : band_result;
                  code  <= CODE_LOW;
                  phase <= P_LOW;
                end else begin
                  band      <= (search_keep ? band : band_result) | (3'b001 << (bit_index - 2'd1));
                  bit_index <= bit_index - 2'd1;
                end
              end
              P_LOW: begin
                count_low <= count;
                code      <= CODE_HIGH;
                phase     <= P_HIGH;
              end
              default: begin
                if (count <= count_low) begin
                  step <= C_FAIL;
                end else begin
                  slope        <= {1'b0, count - count_low};
                  negative     <= offset < 0;
                  remainder    <= '0;
                  quotient     <= 20'((offset < 0 ? -offset : offset)) << 6;
                  divide_count <= '0;
                  step         <= C_DIVIDE;
                end
              end
            endcase
          end

        C_DIVIDE: begin
          if (!trial[13]) begin
            remainder <= trial[12:0];
            quotient  <= {quotient[18:0], 1'b1};
          end else begin
            remainder <= {remainder[11:0], quotient[19]};
            quotient  <= {quotient[18:0], 1'b0};
          end
          divide_count <= divide_count + 5'd1;

          if (divide_count == 5'd19)
            step <= C_ROUND;
        end

        C_ROUND: begin
          if ({remainder, 1'b0} >= {2'd0, slope})
            quotient <= quotient + 20'd1;
          trim     <= 4'd0;
          trim_sum <= 18'(slope) << 4;
          step     <= C_TRIM;
        end

        // Range check, band move and trim search
        C_TRIM: begin
          if (preset_full < PRESET_MIN || preset_full > PRESET_MAX) begin
            if (moved ||
                ((preset_full < PRESET_MIN) == BAND_SLOWS ? band == 3'd7 : band == 3'd0)) begin
              step <= C_FAIL;
            end else begin
              moved <= 1'b1;
              band  <= ((preset_full < PRESET_MIN) == BAND_SLOWS) ? band + 3'd1 : band - 3'd1;
              code  <= CODE_LOW;
              phase <= P_LOW;
              step  <= C_SETTLE;
              timer <= '0;
            end
          end else begin
            code <= preset_full[6:0];
            if ((20'(trim_sum) << 2) >= 20'(trim_goal) || trim == 4'd15) begin
              step <= C_DONE;
            end else begin
              trim     <= trim + 4'd1;
              trim_sum <= trim_sum + (18'(slope) << 1);
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign done   = (step == C_DONE);
  assign failed = (step == C_FAIL);

endmodule
