# Settling time against known waveforms

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts settling.tcl]

# Exponential approach to a final value, sampled every 0.05 ns from 0 to 60 ns
proc exponential {final start tau release} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {0.05 * $i}]
        lappend times $t
        if {$t < $release} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($t - $release) / $tau)}]
        }
    }
    return [list $times $values]
}

puts "known answer: 1 V step, tau 4 ns, 10 mV band"
lassign [exponential 1.0 0.0 4.0 5.0] times values
set settle [::settle::time $times $values 1.0 0.01 5.0]
check "settles at tau ln(100) = 18.42 ns" {[close_to $settle [expr {4.0 * log(100)}] 0.02]}
lassign [exponential 1.0 2.0 4.0 5.0] times falling
check "falling step gives the same time" {[close_to [::settle::time $times $falling 1.0 0.01 5.0] [expr {4.0 * log(100)}] 0.02]}
check "release time is taken off" {[close_to [::settle::time $times $values 1.0 0.01 0.0] [expr {5.0 + 4.0 * log(100)}] 0.02]}

puts "a wrong reference never settles"
check "reference 50 mV off" {[::settle::time $times $values 1.05 0.01 5.0] eq "never"}
check "a flat line at the off rail" {[::settle::time {0 30 60} {0 0 0} 0.6 0.006 5.0] eq "never"}

puts "a waveform that starts inside settles at once"
check "inside the band" {[::settle::time {0 10 20} {1.0 1.004 0.998} 1.0 0.01 0.0] == 0.0}

puts "worst of several in either order"
check "later second" {[close_to [::settle::worst {12.5 18.4}] 18.4 1e-9]}
check "later first" {[close_to [::settle::worst {18.4 12.5}] 18.4 1e-9]}
check "never wins" {[::settle::worst {12.5 never 3.0}] eq "never"}

puts "garbled input fails"
check_error "ragged waveform" {::settle::time {0 1 2} {0 1} 1.0 0.01 0.0} "waveform of 3 times and 2 values"
check_error "non-number" {::settle::time {0 1 2} {0 abc 1} 1.0 0.01 0.0} "sample 1 is not a number*"
check_error "missing reference" {::settle::time {0 1 2} {0 1 1} {} 0.01 0.0} "not a number*"
check_error "release outside" {::settle::time {0 1 2} {0 1 1} 1.0 0.01 5.0} "release at 5.0 outside*"
check_error "time backwards" {::settle::time {0 2 1} {0 1 1} 1.0 0.01 0.0} "time runs backwards*"
check_error "no times" {::settle::worst {}} "no settling times"
check_error "garbled time" {::settle::worst {12.5 soon}} "not a settling time*"

finish
