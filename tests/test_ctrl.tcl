# Control RTL against its self-checking testbench

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
set root [file dirname $here]

# Find the simulator
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "  FAIL $tool is not installed"
        exit 1
    }
}

# Compile the bench
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary ravslice_ctrl_tb_[pid]]
file mkdir $work
set image [file join $work ctrl_tb.vvp]
puts "compile tests/cases/ctrl_tb.sv with rtl/ctrl.sv"
if {[catch {exec iverilog -g2012 -o $image [file join $here cases ctrl_tb.sv] \
                [file join $root rtl ctrl.sv] 2>@1} message]} {
    puts "  FAIL iverilog: $message"
    file delete -force $work
    exit 1
}

# Run it
puts "run the bench"
set status [catch {exec vvp -n $image 2>@1} output]
file delete -force $work
foreach line [split $output "\n"] {
    if {[string match "ctrl_tb:*" $line] || [string match "wake-up*" $line]} {
        puts "  $line"
    }
}

# Read its verdict
set failed_lines [regexp -all -line {^FAIL} $output]
check "vvp exits cleanly" {$status == 0}
check "no FAIL line" {$failed_lines == 0}
check "PASS line printed" {[regexp -line {^PASS ctrl_tb$} $output]}
check "failure count is zero" {[regexp -line {^ctrl_tb: failures = 0$} $output]}
if {$failed_lines} {
    puts [join [lrange [regexp -all -inline -line {^FAIL.*$} $output] 0 9] "\n"]
}

finish
