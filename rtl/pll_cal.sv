// ----------------------------------------------------------------------------
// pll_cal.sv   Band search, gain count, preset and trim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_cal #(
  // Set to 0 if a higher band code gives a higher frequency
  parameter bit         BAND_SLOWS   = 1'b1,
  // Counted ring gain from code 32 to code 96 as a share of the target
  // count, times 256, at which trim 8 is right. The model bench at tt
  // (benches/model.py) gives 757.0 and 918.3 MHz in band 3 at codes 32 and
  // 96, and (918.3 - 757.0) / 800 * 256 = 51.6.
  parameter logic [7:0] GAIN_NOMINAL = 8'd52
) (
  input  logic        clk,
  input  logic        restart,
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
  localparam logic [1:0] P_THIRD  = 2'd3;

  localparam logic [6:0] SETTLE_CYCLES = 7'd4;
  localparam logic [6:0] READ_CYCLES   = 7'd3;
  localparam logic [6:0] COUNT_CYCLES  = 7'd32;
  localparam logic [6:0] CODE_SEARCH   = 7'd64;
  localparam logic [6:0] CODE_LOW      = 7'd32;
  localparam logic [6:0] CODE_HIGH     = 7'd96;
  localparam logic [6:0] CODE_MIDDLE   = 7'd64;
  localparam logic [6:0] CODE_FLOOR    = 7'd8;
  localparam logic [6:0] CODE_TOP      = 7'd119;
  localparam logic [1:0] ATTEMPTS      = 2'd3;

  logic [2:0]  step;
  logic [1:0]  phase;
  logic [1:0]  bit_index;
  logic [2:0]  band_result;
  logic        moved;
  logic [6:0]  timer;
  logic        second_half;
  logic [10:0] first_half;
  logic [1:0]  retries;
  logic [11:0] count_low;
  logic [11:0] count_high;

  logic [11:0] target_search;
  logic [12:0] target_gain;
  logic        search_keep;

  assign target_search = 12'(ratio) << 5;
  assign target_gain   = 13'(ratio) << 6;
  assign search_keep   = BAND_SLOWS ? ({1'b0, count} >= target_search)
                                    : ({1'b0, count} <= target_search);

  // ==========================================================================
  // Gain count in two halves
  // ==========================================================================

  // Each 64-cycle gain count is taken as two 32-cycle counts at the same
  // code, and halves that disagree are counted again.
  logic        halves_agree;
  logic [11:0] count_total;

  pll_halves u_halves (.first_half(first_half), .count(count), .ratio(ratio),
                       .agree(halves_agree), .total(count_total));

  // ==========================================================================
  // Preset segment
  // ==========================================================================

  // The ring's frequency is concave in the DAC code, so a line through the
  // counts at 32 and 96 misses the target by up to a dozen codes. A third
  // count is taken at code 64 for a target between those counts, or at the
  // end of the preset range on its side (code 8 or 119), and the preset is
  // interpolated between the two counts either side of the target. A
  // target beyond the end count is outside codes 8 to 119.
  logic        below;
  logic        above;
  logic        upper_half;
  logic        outside;
  logic [11:0] segment_from;
  logic [11:0] segment_to;
  logic [6:0]  segment_base;
  logic [12:0] segment_offset;
  logic [19:0] dividend;
  logic [19:0] times_24;

  assign below      = target_gain < {1'b0, count_low};
  assign above      = target_gain > {1'b0, count_high};
  assign upper_half = target_gain >= {1'b0, count_total} && count_high > count_total;
  assign outside    = below ? target_gain < {1'b0, count_total}
                    : above ? target_gain > {1'b0, count_total}
                    :         1'b0;

  always_comb begin
    if (below) begin
      segment_from = count_total;
      segment_to   = count_low;
      segment_base = CODE_FLOOR;
    end else if (above) begin
      segment_from = count_high;
      segment_to   = count_total;
      segment_base = CODE_HIGH;
    end else if (upper_half) begin
      segment_from = count_total;
      segment_to   = count_high;
      segment_base = CODE_MIDDLE;
    end else begin
      segment_from = count_low;
      segment_to   = count_total;
      segment_base = CODE_LOW;
    end
  end

  assign segment_offset = target_gain - {1'b0, segment_from};
  assign times_24       = (20'(segment_offset) << 4) + (20'(segment_offset) << 3);
  assign dividend       = below ? times_24
                        : above ? times_24 - 20'(segment_offset)
                        :         20'(segment_offset) << 5;

  // ==========================================================================
  // Preset division
  // ==========================================================================

  // preset = base + span * offset / (count_to - count_from), rounded, by a
  // restoring divider of one bit a cycle. The offset lies between zero and
  // the divisor, so the preset stays within its segment.
  logic [11:0] slope;
  logic [11:0] divisor;
  logic [6:0]  base;
  logic [12:0] remainder;
  logic [19:0] quotient;
  logic [4:0]  divide_count;
  logic [13:0] trial;

  assign trial = {remainder, quotient[19]} - {2'd0, divisor};

  // ==========================================================================
  // Trim search
  // ==========================================================================

  // Every trim is tried and the one whose gain, times the counted gain,
  // lies nearest the nominal gain is kept. The measured law is not
  // monotonic (trim 7 above trim 8), so the first crossing is not always
  // the nearest.
  logic [8:0]  scale;
  logic [23:0] trim_value;
  logic [23:0] trim_goal;
  logic [23:0] trim_error;
  logic [23:0] error_best;
  logic [3:0]  trim_best;
  logic        trim_better;

  pll_trim_law u_law (.trim(trim), .scale(scale));

  assign trim_value  = 24'(slope) * 24'(scale);
  assign trim_goal   = 24'(GAIN_NOMINAL) * 24'(target_gain);
  assign trim_error  = (trim_value > trim_goal) ? trim_value - trim_goal : trim_goal - trim_value;
  assign trim_better = (trim == 4'd0) || (trim_error < error_best);

  // ==========================================================================
  // Sequence
  // ==========================================================================

  always_ff @(posedge clk) begin
    if (restart) begin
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
      second_half  <= 1'b0;
      first_half   <= '0;
      retries      <= '0;
      count_low    <= '0;
      count_high   <= '0;
      slope        <= '0;
      divisor      <= '0;
      base         <= CODE_LOW;
      remainder    <= '0;
      quotient     <= '0;
      divide_count <= '0;
      error_best   <= '0;
      trim_best    <= '0;
    end else if (!active) begin
      // Paused, for a reference loss. A count in progress is dropped and
      // taken again, everything else holds.
      if (step == C_GATE || step == C_READ || step == C_SETTLE) begin
        step        <= C_SETTLE;
        timer       <= '0;
        gate        <= 1'b0;
        second_half <= 1'b0;
      end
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
          if (timer == COUNT_CYCLES - 7'd1) begin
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

              default: begin
                second_half <= !second_half;
                first_half  <= count;
                if (second_half && !halves_agree) begin
                  retries <= retries + 2'd1;
                  if (retries == ATTEMPTS - 2'd1)
                    step <= C_FAIL;
                end else if (second_half) begin
                  retries <= '0;
                  case (phase)
                    P_LOW: begin
                      count_low <= count_total;
                      code      <= CODE_HIGH;
                      phase     <= P_HIGH;
                    end

                    P_HIGH:
                      if (count_total <= count_low) begin
                        step <= C_FAIL;
                      end else begin
                        slope      <= count_total - count_low;
                        count_high <= count_total;
                        phase      <= P_THIRD;
                        code       <= (target_gain < {1'b0, count_low})   ? CODE_FLOOR
                                    : (target_gain > {1'b0, count_total}) ? CODE_TOP
                                    :                                       CODE_MIDDLE;
                      end

                    default:
                      if (!outside) begin
                        base         <= segment_base;
                        divisor      <= segment_to - segment_from;
                        remainder    <= '0;
                        quotient     <= dividend;
                        divide_count <= '0;
                        step         <= C_DIVIDE;
                      end else if (moved || (below == BAND_SLOWS ? band == 3'd7 : band == 3'd0)) begin
                        step <= C_FAIL;
                      end else begin
                        moved <= 1'b1;
                        band  <= (below == BAND_SLOWS) ? band + 3'd1 : band - 3'd1;
                        code  <= CODE_LOW;
                        phase <= P_LOW;
                      end
                  endcase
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
          if ({remainder, 1'b0} >= {2'd0, divisor})
            quotient <= quotient + 20'd1;
          trim <= 4'd0;
          step <= C_TRIM;
        end

        C_TRIM: begin
          code <= base + quotient[6:0];
          if (trim_better) begin
            error_best <= trim_error;
            trim_best  <= trim;
          end
          if (trim == 4'd15) begin
            trim <= trim_better ? trim : trim_best;
            step <= C_DONE;
          end else begin
            trim <= trim + 4'd1;
          end
        end

        default: ;
      endcase
    end
  end

  assign done   = (step == C_DONE);
  assign failed = (step == C_FAIL);

endmodule
