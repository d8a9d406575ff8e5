# ----------------------------------------------------------------------------
# sta.tcl   OpenSTA of the mapped pll_logic at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(STA_LIB)
read_verilog $::env(NETLIST)
link_design pll_logic

# Clocks
# The divider's count flops run on divout, which is never related to the
# reference in phase, and cross in Gray code through two flops.
create_clock -name ref -period 20.0 [get_ports clk]
create_clock -name divout -period 20.0 [get_ports divout]
set_clock_groups -asynchronous -group ref -group divout

# Ports
# Every input is taken as settled at the reference's rising edge, and every
# output as needed by the next one. No wire load is applied.
set inputs [lsearch -all -inline -not -exact [all_inputs] [get_ports clk]]
set inputs [lsearch -all -inline -not -exact $inputs [get_ports divout]]
set_input_delay 0.0 -clock ref $inputs
set_output_delay 0.0 -clock ref [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]

# Enable, the gate's acknowledge and the loss latch change with no relation
# to the reference, and every one of them is taken through synchroniser
# flops. Enable's release of the gate flops is synchronised the same way.
set_false_path -from [get_ports {enable gate_ack loss}]

set derate $::env(DERATE)
if {$derate > 0} {
  set_timing_derate -late  [expr {1.0 + $derate}]
  set_timing_derate -early [expr {1.0 - $derate}]
}

# Reports
puts "corner $::env(CORNER) derate $derate"
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
puts "paths launched on the reference's falling edge"
report_checks -fall_from [get_clocks ref] -path_delay max -group_path_count 1 -digits 3

# Worst setup slack into each part of the logic
proc worst_into {label pattern} {
  set pins [get_pins -quiet $pattern]
  if {[llength $pins] == 0} {
    puts "Error: no pins for $label ($pattern)"
    return
  }
  foreach path [find_timing_paths -to $pins -path_delay max -group_path_count 1] {
    puts [format "into %-24s %8.3f  %s to %s" $label [get_property $path slack] \
      [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
  }
}

worst_into "falling-edge captures" {*_fall_reg/D}
worst_into "retimed samples"       {*_held_reg/D}
worst_into "step register"         {step*_reg/D}
worst_into "accumulator"           {acc*_reg/D}
worst_into "modulator and DAC"     {u_dsm.*_reg/D therm*_reg/D bin*_reg/D}
worst_into "lock detector"         {u_lockdet.*_reg/D}
worst_into "sequencer"             {u_seq.*_reg/D}
worst_into "calibration"           {u_cal.*_reg/D}

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
