# Waveform reading and stimulus helpers

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
cd [file join $here ..]
source [file join $here .. scripts bench_common.tcl]

puts "ideal codes at the taps"
check "tap 4 is 0.90 V" {[close_to [ideal_tap 4] 0.90 1e-12]}
check "5 mV above tap 4 is code 4" {[ideal_code 0.905] == 4}
check "5 mV below tap 4 is code 3" {[ideal_code 0.895] == 3}
check "ends are codes 0 and 7" {[ideal_code 0.82] == 0 && [ideal_code 0.98] == 7}

puts "interpolation of a known waveform"
check "midpoint of a ramp" {[close_to [value_at {0 1 2} {0 1 3} 1.5] 2.0 1e-12]}
check "exact sample" {[close_to [value_at {0 1 2} {0 1 3} 1.0] 1.0 1e-12]}
check_error "time outside the waveform" {value_at {0 1 2} {0 1 3} 2.5} "time 2.5 outside*"

puts "wrdata files"
set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_columns_[pid].data]
set channel [open $path w]
puts $channel " time v(valid)"
puts $channel " 0.0 0.0"
puts $channel " 1e-9 1.8"
close $channel
array set columns [read_columns $path]
check "two columns read" {[set columns(v(valid))] eq {0.0 1.8} && [set columns(time)] eq {0.0 1e-9}}
set channel [open $path w]
puts $channel " time v(valid)"
puts $channel " 0.0 0.0 7"
close $channel
check_error "ragged row" {read_columns $path} "*a row of 3 fields under 2 names"
file delete $path

puts "SPICE numbers"
check "nanoseconds" {[close_to [::spice::seconds 2.5n] 2.5e-9 1e-21]}
check "mega" {[close_to [::spice::seconds 1meg] 1e6 1e-6]}
check_error "garbled number" {::spice::seconds abc} "not a SPICE number*"

puts "settings outside signoff"
unset -nocomplain env(SIGNOFF_NOT_SET)
check_error "missing setting" {setting SIGNOFF_NOT_SET} "*not set*"

finish
