# Waveform reading and stimulus helpers

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
cd [file join $here ..]
source [file join $here .. scripts bench_common.tcl]
source [file join $here .. scripts wake_states.tcl]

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

puts "output records sampled 60 % into each cycle"
# VALID rises at 13 ns; the code is 5 from 13 ns and 2 from 23 ns
set waves [dict create time_ns {0 12.9 13.1 22.9 23.1 40} \
    v(valid) {0 0 1.8 1.8 1.8 1.8} v(code2) {0 0 1.8 1.8 0 0} \
    v(code1) {0 0 0 0 1.8 1.8} v(code0) {0 0 1.8 1.8 0 0}]
set records [code_records $waves {2 12 22 32} {0 5 5 2} {{0 1} {5 0}} 20 5]
check "four records" {[llength $records] == 4}
check "states follow the release" {[lmap r $records {lindex $r 1}] eq {sleep waking waking due}}
check "sampled at 15 ns, not at the edge" {[close_to [lindex $records 1 3] 1.8 1e-9] && [close_to [lindex $records 1 4] 1.8 1e-9]}
check "code 2 read after its edge" {[close_to [lindex $records 2 5] 1.8 1e-9] && [close_to [lindex $records 2 4] 0.0 1e-9]}
check "edges past the waveform are left out" {[llength [code_records $waves {2 12 22 38} {0 5 5 2} {{0 1} {5 0}} 20 5]] == 3}
check_error "edge before every PD event" {code_records $waves {2} {0} {{5 0}} 20 5} "edge at 2 before*"

finish
