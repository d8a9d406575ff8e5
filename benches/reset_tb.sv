// ----------------------------------------------------------------------------
// reset_tb.sv   Unknown outputs after reset with enable low
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  // Outputs must be known after eight reference cycles of enable low, and
  // stay known while enable stays low, whatever the other inputs do. Every
  // case is its own instance, so each starts from the unknown power-up state.
  localparam int RESET_CYCLES = 8;
  localparam int HOLD_CYCLES  = 24;
  localparam int CASES        = 8;
  localparam int INPUT_BITS   = 34;
  localparam int OUTPUT_BITS  = 43;

  logic clk = 1'b0;

  always #10 clk = ~clk;

  // ==========================================================================
  // Inputs by case
  // ==========================================================================

  // Bits, low first: ratio 5, reg_we, reg_addr 3, reg_wdata 8, sign, early,
  // late, count 11, divout, loss, gate_ack
  localparam logic [INPUT_BITS-1:0] ALL_LOW  = '0;
  localparam logic [INPUT_BITS-1:0] ALL_HIGH = '1;
  localparam logic [INPUT_BITS-1:0] ACK_HIGH = 34'h2_0000_0000;
  localparam logic [INPUT_BITS-1:0] ACK_LOSS = 34'h3_0000_0000;
  localparam logic [INPUT_BITS-1:0] ODD      = 34'h1_5555_5555;
  localparam logic [INPUT_BITS-1:0] EVEN     = 34'h2_aaaa_aaaa;

  logic [INPUT_BITS-1:0]             inputs [CASES];
  logic [CASES*OUTPUT_BITS-1:0]      outputs;

  initial begin
    inputs[0] = ALL_LOW;
    inputs[1] = ALL_HIGH;
    inputs[2] = ACK_HIGH;
    inputs[3] = ACK_LOSS;
    inputs[4] = ODD;
    inputs[5] = EVEN;
    inputs[6] = ALL_LOW;
    inputs[7] = ALL_HIGH;
  end

  // Cases 6 and 7 take new random inputs twice a cycle, fixed seeds
  int seed_a = 7;
  int seed_b = 11;

  always @(clk) begin
    #3;
    inputs[6] = {$random(seed_a), $random(seed_a)};
    inputs[7] = {$random(seed_b), $random(seed_b)};
  end

  // ==========================================================================
  // Instances
  // ==========================================================================

  for (genvar c = 0; c < CASES; c++) begin : g_case
    pll_logic dut (
      .clk         (clk),
      .enable      (1'b0),
      .ratio       (inputs[c][4:0]),
      .reg_we      (inputs[c][5]),
      .reg_addr    (inputs[c][8:6]),
      .reg_wdata   (inputs[c][16:9]),
      .sign        (inputs[c][17]),
      .early       (inputs[c][18]),
      .late        (inputs[c][19]),
      .count       (inputs[c][30:20]),
      .divout      (inputs[c][31]),
      .loss        (inputs[c][32]),
      .gate_ack    (inputs[c][33]),
      .reg_rdata   (outputs[c*OUTPUT_BITS + 0 +: 8]),
      .lock        (outputs[c*OUTPUT_BITS + 8]),
      .ref_loss    (outputs[c*OUTPUT_BITS + 9]),
      .cal_fail    (outputs[c*OUTPUT_BITS + 10]),
      .bias_en     (outputs[c*OUTPUT_BITS + 11]),
      .band        (outputs[c*OUTPUT_BITS + 12 +: 3]),
      .therm       (outputs[c*OUTPUT_BITS + 15 +: 7]),
      .bin         (outputs[c*OUTPUT_BITS + 22 +: 4]),
      .acq         (outputs[c*OUTPUT_BITS + 26]),
      .mode        (outputs[c*OUTPUT_BITS + 27]),
      .prop_en     (outputs[c*OUTPUT_BITS + 28]),
      .trim        (outputs[c*OUTPUT_BITS + 29 +: 4]),
      .div_en      (outputs[c*OUTPUT_BITS + 33]),
      .div_restart (outputs[c*OUTPUT_BITS + 34]),
      .div_gate    (outputs[c*OUTPUT_BITS + 35]),
      .div_ratio   (outputs[c*OUTPUT_BITS + 36 +: 5]),
      .loss_clear  (outputs[c*OUTPUT_BITS + 41]),
      .gate_en     (outputs[c*OUTPUT_BITS + 42])
    );
  end

  // ==========================================================================
  // Check
  // ==========================================================================

  localparam int NAMES = 18;

  string name  [NAMES];
  int    width [NAMES];

  initial begin
    name[0]  = "reg_rdata";   width[0]  = 8;
    name[1]  = "lock";        width[1]  = 1;
    name[2]  = "ref_loss";    width[2]  = 1;
    name[3]  = "cal_fail";    width[3]  = 1;
    name[4]  = "bias_en";     width[4]  = 1;
    name[5]  = "band";        width[5]  = 3;
    name[6]  = "therm";       width[6]  = 7;
    name[7]  = "bin";         width[7]  = 4;
    name[8]  = "acq";         width[8]  = 1;
    name[9]  = "mode";        width[9]  = 1;
    name[10] = "prop_en";     width[10] = 1;
    name[11] = "trim";        width[11] = 4;
    name[12] = "div_en";      width[12] = 1;
    name[13] = "div_restart"; width[13] = 1;
    name[14] = "div_gate";    width[14] = 1;
    name[15] = "div_ratio";   width[15] = 5;
    name[16] = "loss_clear";  width[16] = 1;
    name[17] = "gate_en";     width[17] = 1;
  end

  logic [OUTPUT_BITS-1:0] seen_unknown [CASES];

  initial begin
    int   checked;
    int   unknown;
    int   position;
    logic value;

    for (int c = 0; c < CASES; c++)
      seen_unknown[c] = '0;

    repeat (RESET_CYCLES) @(posedge clk);
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      // Icarus misreads $isunknown of a variable bit select, so each bit is
      // copied out first
      for (int c = 0; c < CASES; c++)
        for (int i = 0; i < OUTPUT_BITS; i++) begin
          value = outputs[c*OUTPUT_BITS + i];
          if ($isunknown(value))
            seen_unknown[c][i] = 1'b1;
        end
    end

    checked = 0;
    unknown = 0;
    for (int c = 0; c < CASES; c++) begin
      position = 0;
      for (int n = 0; n < NAMES; n++) begin
        for (int i = 0; i < width[n]; i++) begin
          checked++;
          if (seen_unknown[c][position + i]) begin
            unknown++;
            $display("reset_tb unknown case %0d %s[%0d]", c, name[n], i);
          end
        end
        position += width[n];
      end
    end
    $display("reset_tb cases %0d", CASES);
    $display("reset_tb checked %0d", checked);
    $display("reset_tb unknown_bits %0d", unknown);
    $finish;
  end

endmodule
