// ----------------------------------------------------------------------------
// pll_regs.sv   Register block, eight registers of eight bits
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module pll_regs (
  input  logic       clk,
  input  logic       run,
  input  logic       write_enable,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  input  logic       clear_force,
  input  logic [7:0] status,
  input  logic [2:0] band_active,
  input  logic [3:0] trim_active,
  input  logic [6:0] code_active,
  output logic [7:0] read_data,
  output logic       manual,
  output logic       force_enable,
  output logic       force_mode,
  output logic [7:0] start_wait,
  output logic [2:0] band,
  output logic [3:0] trim,
  output logic [6:0] preset,
  output logic [7:0] preset_fraction,
  output logic [7:0] step_acquire,
  output logic [7:0] step_lock
);

  // ==========================================================================
  // Map
  // ==========================================================================

  localparam logic [2:0] ADDR_CONTROL  = 3'd0;
  localparam logic [2:0] ADDR_WAIT     = 3'd1;
  localparam logic [2:0] ADDR_BAND     = 3'd2;
  localparam logic [2:0] ADDR_PRESET   = 3'd3;
  localparam logic [2:0] ADDR_STEP_ACQ = 3'd4;
  localparam logic [2:0] ADDR_STEP_LCK = 3'd5;
  localparam logic [2:0] ADDR_STATUS   = 3'd6;
  localparam logic [2:0] ADDR_CODE     = 3'd7;

  localparam logic [7:0] WAIT_RESET     = 8'd50;
  localparam logic [2:0] BAND_RESET     = 3'd4;
  localparam logic [3:0] TRIM_RESET     = 4'd8;
  localparam logic [6:0] PRESET_RESET   = 7'd64;
  localparam logic [7:0] STEP_ACQ_RESET = 8'd8;
  localparam logic [7:0] STEP_LCK_RESET = 8'd8;

  // ==========================================================================
  // Writes
  // ==========================================================================

  logic control_write;

  assign control_write = write_enable && (address == ADDR_CONTROL);

  always_ff @(posedge clk) begin
    if (!run) begin
      manual       <= 1'b0;
      force_enable <= 1'b0;
      force_mode   <= 1'b0;
      start_wait   <= WAIT_RESET;
      band         <= BAND_RESET;
      trim         <= TRIM_RESET;
      preset       <= PRESET_RESET;
      preset_fraction <= '0;
      step_acquire <= STEP_ACQ_RESET;
      step_lock    <= STEP_LCK_RESET;
    end else begin
      if (write_enable) begin
        case (address)
          ADDR_CONTROL:  {force_mode, force_enable, manual} <= write_data[2:0];
          ADDR_WAIT:     start_wait   <= write_data;
          ADDR_BAND:     {band, trim} <= write_data[6:0];
          ADDR_PRESET:   preset       <= write_data[6:0];
          ADDR_STEP_ACQ: step_acquire <= write_data;
          ADDR_STEP_LCK: step_lock    <= write_data;
          ADDR_CODE:     preset_fraction <= write_data;
          default: ;
        endcase
      end

      // A miscount or a loss of lock ends a forced sub-sampling mode. It
      // takes priority over a CONTROL write in the same cycle, which would
      // otherwise put the loop back into sub-sampling at a wrong frequency.
      if (clear_force && (control_write ? write_data[2] : force_mode))
        force_enable <= 1'b0;
    end
  end

  // ==========================================================================
  // Reads
  // ==========================================================================

  always_ff @(posedge clk) begin
    if (!run)
      read_data <= '0;
    else
      case (address)
        ADDR_CONTROL:  read_data <= {5'd0, force_mode, force_enable, manual};
        ADDR_WAIT:     read_data <= start_wait;
        ADDR_BAND:     read_data <= {1'b0, band_active, trim_active};
        ADDR_PRESET:   read_data <= {1'b0, preset};
        ADDR_STEP_ACQ: read_data <= step_acquire;
        ADDR_STEP_LCK: read_data <= step_lock;
        ADDR_STATUS:   read_data <= status;
        default:       read_data <= {1'b0, code_active};
      endcase
  end

endmodule
