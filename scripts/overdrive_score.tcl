# Scoring of the overdrive pattern

namespace eval ::overdrive {}

# Full scale of the other sign, then 5 mV, both signs at each tap
proc ::overdrive::pattern {taps thresholds overdrive} {
    set samples {}
    foreach k $taps threshold $thresholds {
        lappend samples [list 0.98 {}]
        lappend samples [list [expr {$threshold - $overdrive}] $k]
        lappend samples [list 0.82 {}]
        lappend samples [list [expr {$threshold + $overdrive}] $k]
    }
    return $samples
}

# Count wrong and undecided decisions of every watched slice
# Samples hold {volts focus}; readings hold one slice output voltage per watched tap.
proc ::overdrive::score {samples taps thresholds readings vdd} {
    if {[llength $taps] != [llength $thresholds]} {
        error "[llength $thresholds] thresholds for [llength $taps] taps"
    }
    if {[llength $readings] != [llength $samples]} {
        error "[llength $readings] readings for [llength $samples] samples"
    }
    set errors 0
    set focused 0
    set decisions 0
    set report {}
    foreach sample $samples reading $readings {
        lassign $sample volts focus
        if {![string is double -strict $volts]} {
            error "sample '$sample' has no input voltage"
        }
        if {[llength $reading] != [llength $taps]} {
            error "[llength $reading] slice outputs for [llength $taps] taps at [format %.4f $volts] V"
        }
        foreach k $taps threshold $thresholds output $reading {
            if {![string is double -strict $output]} {
                error "tap $k output '$output' is not a voltage"
            }
            set wanted [expr {$volts > $threshold}]
            if {$output > 0.8 * $vdd} {
                set decided 1
            } elseif {$output < 0.2 * $vdd} {
                set decided 0
            } else {
                set decided x
            }
            incr decisions
            if {$decided ne $wanted} {
                incr errors
                set kind [expr {$focus eq $k ? "5 mV" : "other"}]
                if {$focus eq $k} {
                    incr focused
                }
                lappend report [format "tap %d at %.4f V (%s): decided %s, %.3f V" $k $volts $kind $decided $output]
            }
        }
    }
    return [dict create errors $errors errors_5mv $focused decisions $decisions report $report]
}
