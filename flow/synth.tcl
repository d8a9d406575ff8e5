# ----------------------------------------------------------------------------
# synth.tcl   Yosys map of pll_logic onto sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(MAP_LIB)
set netlist $::env(NETLIST)
set sources [lsort [glob $::env(RTL_DIR)/*.sv]]

# Read and elaborate
read_liberty -lib $liberty
read_slang --top pll_logic {*}$sources
hierarchy -check -top pll_logic

# Generic synthesis
synth -top pll_logic -flatten

# Cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Flops named after their outputs, for the timing reports
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*

tee -o $::env(CELL_REPORT) stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
