# Threshold search over many comparators at once

namespace eval ::search {}

# Spread trial inputs over each bracket, ends included in the first round
proc ::search::trials {brackets points first} {
    set trials {}
    foreach bracket $brackets {
        lassign $bracket low high
        set values {}
        if {$first} {
            lappend values $low
        }
        for {set i 1} {$i <= $points} {incr i} {
            lappend values [expr {$low + ($high - $low) * $i / ($points + 1.0)}]
        }
        if {$first} {
            lappend values $high
        }
        lappend trials $values
    }
    return $trials
}

# Narrow one bracket from its trials and their decisions (1 = above threshold)
proc ::search::narrow {bracket values decisions} {
    lassign $bracket low high
    if {[llength $values] != [llength $decisions]} {
        error "[llength $decisions] decisions for [llength $values] trials"
    }
    set below {}
    set above {}
    foreach value $values decision $decisions {
        if {$decision ni {0 1}} {
            error "decision '$decision' is not 0 or 1"
        }
        if {$decision} {
            lappend above $value
        } else {
            lappend below $value
        }
    }
    set newHigh $high
    if {[llength $above]} {
        set newHigh [tcl::mathfunc::min {*}$above]
    }
    set newLow $low
    set crossed 0
    foreach value $below {
        if {$value >= $newHigh} {
            incr crossed
        } elseif {$value > $newLow} {
            set newLow $value
        }
    }
    return [list $newLow $newHigh $crossed]
}

# Search every threshold; runner takes trial lists and returns decision lists
proc ::search::thresholds {runner brackets points rounds} {
    if {$points < 1 || $rounds < 1} {
        error "points and rounds must be 1 or more"
    }
    set crossings 0
    for {set round 0} {$round < $rounds} {incr round} {
        set first [expr {$round == 0}]
        set trials [::search::trials $brackets $points $first]
        set decisions [{*}$runner $trials]
        if {[llength $decisions] != [llength $brackets]} {
            error "runner gave [llength $decisions] decision lists for [llength $brackets] comparators"
        }
        set next {}
        foreach bracket $brackets values $trials decided $decisions {
            if {$first} {
                if {[lindex $decided 0] != 0 || [lindex $decided end] != 1} {
                    error "threshold outside [lindex $bracket 0] to [lindex $bracket 1]: decisions $decided"
                }
            }
            lassign [::search::narrow $bracket $values $decided] low high crossed
            incr crossings $crossed
            lappend next [list $low $high]
        }
        set brackets $next
    }
    set levels {}
    foreach bracket $brackets {
        lassign $bracket low high
        lappend levels [expr {($low + $high) / 2.0}]
    }
    return [list $levels $crossings]
}
