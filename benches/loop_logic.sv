// ----------------------------------------------------------------------------
// loop_logic.sv   pll_logic with a saved register state
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module loop_logic (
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
  // Logic and its routed output delay
  // ==========================================================================

  localparam int OUTPUT_BITS = 43;

  logic [OUTPUT_BITS-1:0] direct;
  logic [OUTPUT_BITS-1:0] routed;

  pll_logic u_logic (
    .clk, .enable, .ratio, .reg_we, .reg_addr, .reg_wdata, .sign, .early, .late,
    .count, .divout, .loss, .gate_ack,
    .reg_rdata   (direct[42:35]),
    .lock        (direct[34]),
    .ref_loss    (direct[33]),
    .cal_fail    (direct[32]),
    .bias_en     (direct[31]),
    .band        (direct[30:28]),
    .therm       (direct[27:21]),
    .bin         (direct[20:17]),
    .acq         (direct[16]),
    .mode        (direct[15]),
    .prop_en     (direct[14]),
    .trim        (direct[13:10]),
    .div_en      (direct[9]),
    .div_restart (direct[8]),
    .div_gate    (direct[7]),
    .div_ratio   (direct[6:2]),
    .loss_clear  (direct[1]),
    .gate_en     (direct[0])
  );

  assign {reg_rdata, lock, ref_loss, cal_fail, bias_en, band, therm, bin, acq, mode,
          prop_en, trim, div_en, div_restart, div_gate, div_ratio, loss_clear,
          gate_en} = routed;

  // The routed logic's clock-to-output delay at the slow corner is 2 ns,
  // so no block relies on the logic's timing. The delayed copy takes the
  // loaded state at once, because a run that starts in lock needs its pins
  // from the first picosecond.
  always @(direct)
    routed <= #2ns direct;

  initial
    #0.5ps routed = direct;

  // ==========================================================================
  // Flop list
  // ==========================================================================

  // The include declares the flop list, the saved vector and the tasks that
  // force, release and strobe the flops. benches/logic_state.py build takes
  // the list from the RTL, writes the include into the run folder and
  // passes that folder with -I.
  `include "logic_state.svh"

  // ==========================================================================
  // Run settings
  // ==========================================================================

  // Set through d_cosim sim_args: "+state_load+FILE", "+state_dump+FILE",
  // "+state_dump_ps+T" and "+state_dump_mode+N"
  string  load_file;
  string  dump_file;
  longint dump_ps;
  int     dump_mode;
  bit     loading;
  bit     dumping;
  bit     dump_timed;
  bit     dump_on_mode;

  initial begin
    loading      = $value$plusargs("state_load+%s", load_file);
    dumping      = $value$plusargs("state_dump+%s", dump_file);
    dump_timed   = $value$plusargs("state_dump_ps+%d", dump_ps);
    dump_on_mode = $value$plusargs("state_dump_mode+%d", dump_mode);
  end

  // Reference edges since mode rose. The count takes mode as it was before
  // each edge, so it reads N on the Nth edge after the one that raised mode,
  // and it clears while mode is low.
  int mode_edges = 0;

  always @(posedge clk)
    mode_edges <= direct[15] ? mode_edges + 1 : 0;

  // ==========================================================================
  // Load
  // ==========================================================================

  // A separate function, because vvp 13 crashes on a return from a loop that
  // is nested in another loop.
  function automatic bit store_bits(input string value, input int offset);
    for (int bit_index = 0; bit_index < value.len(); bit_index++)
      case (value[value.len() - 1 - bit_index])
        "0":     saved[offset + bit_index] = 1'b0;
        "1":     saved[offset + bit_index] = 1'b1;
        default: return 1'b0;
      endcase
    return 1'b1;
  endfunction

  function automatic string read_state(input string path);
    int     file;
    string  line;
    string  name;
    string  value;
    string  extra;
    int     flops;
    longint time_ps;
    int     width;

    file = $fopen(path, "r");
    if (file == 0)
      return {"cannot open ", path};

    // Header
    if ($fgets(line, file) == 0 ||
        $sscanf(line, "pll_logic_state flops %d time_ps %d %s", flops, time_ps, extra) != 2 ||
        time_ps < 0)
      return {"no state header in ", path};
    if (flops != STATE_FLOPS)
      return $sformatf("%s holds %0d flops, the logic has %0d", path, flops, STATE_FLOPS);

    // One line a flop, in list order
    for (int index = 0; index < STATE_FLOPS; index++) begin
      width = state_width(index);
      if ($fgets(line, file) == 0)
        return $sformatf("%s ends after %0d of %0d flops", path, index, STATE_FLOPS);
      if ($sscanf(line, "%s %s %s", name, value, extra) != 2)
        return $sformatf("%s: line %0d is not a name and a value", path, index + 2);
      if (name != state_name(index))
        return $sformatf("%s: line %0d holds %s where %s was expected",
                         path, index + 2, name, state_name(index));
      if (value.len() != width)
        return $sformatf("%s: %s has %0d bits, not %0d", path, name, value.len(), width);
      if (!store_bits(value, state_offset(index)))
        return $sformatf("%s: %s = %s is not binary", path, name, value);
    end

    if ($fgets(line, file) != 0)
      return $sformatf("%s: text after the last flop", path);
    $fclose(file);
    return "";
  endfunction

  // Every flop is forced to its saved value through time 0 and released at
  // 1 ps. Inputs can take their first values at time 0, and an x-to-0 step
  // on clk would then clock the negedge flops before the first real edge.
  string problem;

  initial begin
    #0;
    if ($test$plusargs("state_") && !loading && !dumping)
      $fatal(1, "loop_logic: error: unknown state_ plusarg");
    else if (loading) begin
      problem = read_state(load_file);
      if (problem != "")
        $fatal(1, "loop_logic: error: %s", problem);
      else begin
        force_state();
        $display("loop_logic: loaded %0d flops from %s", STATE_FLOPS, load_file);
        #1ps;
        release_state();
      end
    end
  end

  // ==========================================================================
  // Dump
  // ==========================================================================

  // The values are strobed, so they are those after every event at the dump
  // time. The file is closed 1 ps later. An ngspice run that ends within a
  // few ps of the dump time never gets there, so it must go on at least 1 ns.
  // With state_dump_mode the dump comes 15 ns after the Nth reference edge
  // since mode rose, or at state_dump_ps if that is earlier.
  int     dump_handle;
  longint dumped_ps;

  initial begin
    #0;
    if (dumping && !dump_timed)
      $fatal(1, "loop_logic: error: state_dump without state_dump_ps");
    else if (dump_timed && !dumping)
      $fatal(1, "loop_logic: error: state_dump_ps without state_dump");
    else if (dump_on_mode && !dumping)
      $fatal(1, "loop_logic: error: state_dump_mode without state_dump");
    else if (dumping && dump_ps <= 0)
      $fatal(1, "loop_logic: error: state_dump_ps must be positive");
    else if (dump_on_mode && dump_mode <= 0)
      $fatal(1, "loop_logic: error: state_dump_mode must be positive");
    else if (dumping) begin
      dump_handle = $fopen(dump_file, "w");
      if (dump_handle == 0)
        $fatal(1, "loop_logic: error: cannot write %s", dump_file);
      else begin
        if (dump_on_mode) begin
          fork
            #(dump_ps * 1ps);
            begin
              wait (mode_edges >= dump_mode);
              #15ns;
            end
          join_any
          disable fork;
        end
        else
          #(dump_ps * 1ps);
        dumped_ps = longint'($realtime * 1000.0);
        strobe_state(dump_handle, dumped_ps);
        #1ps;
        $fclose(dump_handle);
        $display("loop_logic: wrote %0d flops to %s at %0d ps", STATE_FLOPS, dump_file, dumped_ps);
      end
    end
  end

endmodule
