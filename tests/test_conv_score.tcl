# Conversion scoring against hand-made output records

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts conv_score.tcl]

set vdd 1.8
set hi 1.8
set lo 0.0

# Edge record for a code and a valid level
proc edge {time state expected valid code} {
    set bits {}
    foreach weight {4 2 1} {
        lappend bits [expr {($code & $weight) ? $::hi : $::lo}]
    }
    return [list $time $state $expected [expr {$valid ? $::hi : $::lo}] {*}$bits]
}

puts "a clean wake-up scores no errors"
set clean [list [edge 5 sleep 0 0 0] [edge 15 waking 4 0 0] [edge 45 waking 4 1 4] [edge 65 due 5 1 5] [edge 70 due 3 1 3]]
set result [::conv::score $clean {{10.0 47.5}} $vdd]
check "no errors" {[dict get $result errors] == 0}
check "wake-up time is rise minus release" {[close_to [dict get $result t_valid_ns] 37.5 1e-9]}

puts "each wrong, missing or late code counts once"
set faulty [list [edge 5 sleep 0 1 0] [edge 45 waking 4 1 3] [edge 65 due 5 0 0] [edge 70 due 3 1 6]]
check "four errors" {[dict get [::conv::score $faulty {} $vdd] errors] == 4}

puts "a wrong first valid code gives no wake-up time"
set wrongFirst [list [edge 45 waking 4 1 3] [edge 65 due 5 1 5]]
check "no valid code" {[dict get [::conv::score $wrongFirst {{10.0 47.5}} $vdd] t_valid_ns] == $::conv::noValid}

puts "a run where valid never rises fails both figures"
set never [list [edge 45 waking 4 0 0] [edge 65 due 5 0 0]]
set result [::conv::score $never {{10.0 {}}} $vdd]
check "one missing code" {[dict get $result errors] == 1}
check "no wake-up time" {[dict get $result t_valid_ns] == $::conv::noValid}

puts "the worse wake-up is taken in either order"
set two [list [edge 45 waking 4 1 4] [edge 150 due 3 1 3]]
set early {{10.0 42.0}}
set late {{100.0 145.0}}
check "late second" {[close_to [dict get [::conv::score $two [concat $early $late] $vdd] t_valid_ns] 45.0 1e-9]}
check "late first" {[close_to [dict get [::conv::score $two [concat $late $early] $vdd] t_valid_ns] 45.0 1e-9]}

puts "a level between the rails is an error"
set middle [list [list 65 due 5 $hi $hi 0.9 $hi]]
check "undecided bit" {[dict get [::conv::score $middle {} $vdd] errors] == 1}

puts "crossing of a known ramp"
check "ramp crosses 0.9 V at 3.5 ns" {[close_to [::conv::crossing {0 1 2 3 4 5} {0 0 0 0 1.8 1.8} 0.9 0] 3.5 1e-9]}
check "a crossing before the start time is skipped" {[::conv::crossing {0 1 2 3} {0 1.8 1.8 1.8} 0.9 2] eq {}}

puts "garbled input fails"
check_error "short record" {::conv::score [list {65 due 5 1.8 0 0}] {} $vdd} "*6 fields, not 7"
check_error "non-number" {::conv::score [list {65 due 5 abc 0 0 0}] {} $vdd} "not a voltage*"
check_error "unknown state" {::conv::score [list [edge 65 busy 5 1 5]] {} $vdd} "unknown edge state*"
check_error "short waveform" {::conv::crossing {0} {0} 0.9 0} "waveform of*"

finish
