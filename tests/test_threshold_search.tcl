# Threshold search against comparators with known thresholds

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts threshold_search.tcl]

# Ideal comparators at fixed thresholds
proc known_runner {thresholds trials} {
    set decisions {}
    foreach threshold $thresholds values $trials {
        set list {}
        foreach value $values {
            lappend list [expr {$value > $threshold}]
        }
        lappend decisions $list
    }
    return $decisions
}

puts "search two known thresholds"
set brackets {{0.828 0.852} {0.948 0.972}}
lassign [::search::thresholds {known_runner {0.8431 0.9555}} $brackets 3 4] levels crossings
check "first threshold within 0.1 mV" {[close_to [lindex $levels 0] 0.8431 1e-4]}
check "second threshold within 0.1 mV" {[close_to [lindex $levels 1] 0.9555 1e-4]}
check "no crossings" {$crossings == 0}

puts "order of the comparators does not matter"
lassign [::search::thresholds {known_runner {0.9555 0.8431}} [lreverse $brackets] 3 4] swapped
check "results follow their comparators" {[close_to [lindex $swapped 0] 0.9555 1e-4] && [close_to [lindex $swapped 1] 0.8431 1e-4]}

puts "a threshold below the bracket fails"
check_error "out of range" {::search::thresholds {known_runner {0.80}} {{0.828 0.852}} 3 2} "threshold outside*"

puts "an inverted comparator fails"
proc inverted_runner {trials} {
    set decisions {}
    foreach values $trials {
        set list {}
        foreach value $values {
            lappend list [expr {$value < 0.84}]
        }
        lappend decisions $list
    }
    return $decisions
}
check_error "inverted sign" {::search::thresholds inverted_runner {{0.828 0.852}} 3 2} "threshold outside*"

puts "garbled decisions fail"
check_error "decision not a bit" {::search::narrow {0 1} {0.25 0.5 0.75} {0 x 1}} "*not 0 or 1"
check_error "too few decisions" {::search::narrow {0 1} {0.25 0.5 0.75} {0 1}} "2 decisions for 3 trials"

puts "a noisy crossing is counted"
lassign [::search::narrow {0 1} {0.25 0.5 0.75} {1 0 1}] low high crossed
check "bracket ends at the first 1" {$high == 0.25 && $low == 0 && $crossed == 1}

finish
