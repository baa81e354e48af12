# Control synthesis onto sky130_fd_sc_hd

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} {
    error "cannot read $liberty"
}
set output build/ctrl/ctrl_synth.v
file mkdir [file dirname $output]

# Keep special-purpose cells out
# The lpflow isolation and probe cells would otherwise be picked by abc for plain gates.
set dont_use {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe* sky130_fd_sc_hd__clkdly*} {
    lappend dont_use -dont_use $pattern
}

# Read the kit cells and the RTL
puts "synth_ctrl: reading $liberty"
read_liberty -lib $liberty
set fixed_cells {
    ctrl_clock_entry   sky130_fd_sc_hd__and2b_1
    ctrl_clock_buffer  sky130_fd_sc_hd__clkbuf_16
    ctrl_output_buffer sky130_fd_sc_hd__buf_2
}
set blackboxes {}
foreach {module cell} $fixed_cells {
    lappend blackboxes --blackboxed-module $module
}
read_slang rtl/ctrl.sv --top ctrl {*}$blackboxes

# Swap the fixed-cell modules for kit cells
foreach {module cell} $fixed_cells {
    chtype -map $module $cell
}
hierarchy -top ctrl

# Synthesise generic logic
synth -top ctrl -flatten

# Map flops and gates
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# Tie constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Check and count
check -assert
stat -liberty $liberty
set cells [llength [split [string trim [tee -q -s result.string select -list t:*]] "\n"]]
puts "synth_ctrl: cells = $cells"

# Write the gate-level netlist
write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth_ctrl: wrote $output"
