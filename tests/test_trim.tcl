# Trim walk against known pass sets

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts trim.tcl]

# Runner that passes exactly the codes in a set and logs each call
proc set_runner {passes code} {
    lappend ::tried $code
    return [expr {$code in $passes}]
}

proc trim_of {passes} {
    set ::tried {}
    return [::trim::walk [list set_runner $passes]]
}

puts "no code passes"
set result [trim_of {}]
check "top code taken" {[dict get $result code] == 7}
check "reported as no pass" {[dict get $result passed] == 0}
check "walk stops after code 7" {$::tried eq {7}}

puts "only code 7 passes"
set result [trim_of {7}]
check "code 7, never 8" {[dict get $result code] == 7 && [dict get $result passed] == 1}
check "vector 7 pass, 6 fail" {[dict get $result vector] eq {7 pass 6 fail}}

puts "only code 6 passes"
set result [trim_of {6}]
check "code 7 taken" {[dict get $result code] == 7}
check "reported as no pass" {[dict get $result passed] == 0}

puts "every code passes"
set result [trim_of {0 1 2 3 4 5 6 7}]
check "code 1 taken" {[dict get $result code] == 1}
check "all eight codes tried" {$::tried eq {7 6 5 4 3 2 1 0}}

puts "codes down to 4 pass"
check "code 5 taken" {[dict get [trim_of {4 5 6 7}] code] == 5}

puts "non-monotone set stops at the first failure"
set result [trim_of {0 3 4 5 6 7}]
check "code 4 taken" {[dict get $result code] == 4}
check "codes 1 and 0 never tried" {$::tried eq {7 6 5 4 3 2}}
check "vector ends at the failure" {[dict get $result vector] eq {7 pass 6 pass 5 pass 4 pass 3 pass 2 fail}}

puts "a runner that fails to run stops the trim"
proc broken_runner {code} {
    error "ngspice ended during 'tran'"
}
check_error "error propagates" {::trim::walk broken_runner} "ngspice ended*"

puts "a runner that returns garbage fails"
proc garbage_runner {code} {
    return "maybe"
}
check_error "not a bit" {::trim::walk garbage_runner} "*gave 'maybe' at code 7*"
proc empty_runner {code} {
    return ""
}
check_error "empty answer" {::trim::walk empty_runner} "*gave '' at code 7*"

finish
