# Scoring of a conversion run

namespace eval ::conv {
    variable noValid 1000.0
}

# Turn a sampled voltage into a bit, or fail on a level between the rails
proc ::conv::bit {volts vdd} {
    if {![string is double -strict $volts]} {
        error "not a voltage: '$volts'"
    }
    if {$volts > 0.8 * $vdd} {
        return 1
    }
    if {$volts < 0.2 * $vdd} {
        return 0
    }
    return x
}

# First upward crossing of a level after a given time
proc ::conv::crossing {times values level after} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform of [llength $times] times and [llength $values] values"
    }
    set previousTime {}
    set previousValue {}
    foreach time $times value $values {
        if {$previousTime ne {} && $time > $after && $previousValue < $level && $value >= $level} {
            set share [expr {($level - $previousValue) / double($value - $previousValue)}]
            return [expr {$previousTime + $share * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return {}
}

# Decode three sampled bits, x where any is between the rails
proc ::conv::decode {code2 code1 code0 vdd} {
    set bits [list [::conv::bit $code2 $vdd] [::conv::bit $code1 $vdd] [::conv::bit $code0 $vdd]]
    if {"x" in $bits} {
        return x
    }
    return [expr {4 * [lindex $bits 0] + 2 * [lindex $bits 1] + [lindex $bits 2]}]
}

# Count wrong, missing and late codes; edges hold {time state expected valid code2 code1 code0}
proc ::conv::score {edges wakes vdd} {
    variable noValid
    set errors 0
    set report {}
    foreach edge $edges {
        if {[llength $edge] != 7} {
            error "edge record '$edge' has [llength $edge] fields, not 7"
        }
        lassign $edge time state expected validVolts code2 code1 code0
        set valid [::conv::bit $validVolts $vdd]
        set code [::conv::decode $code2 $code1 $code0 $vdd]
        switch -- $state {
            sleep {
                set good [expr {$valid eq "0" && $code eq "0"}]
            }
            waking {
                set good [expr {$valid eq "0" || ($valid eq "1" && $code eq $expected)}]
            }
            due {
                set good [expr {$valid eq "1" && $code eq $expected}]
            }
            default {
                error "unknown edge state '$state'"
            }
        }
        if {!$good} {
            incr errors
            lappend report [format "%.2f ns %s: expected %s, valid %s code %s" $time $state $expected $valid $code]
        }
    }

    # Time to the first valid code of each wake-up, when that code is right
    set worst 0.0
    foreach wake $wakes {
        lassign $wake release rise
        set first {}
        foreach edge $edges {
            lassign $edge time state expected validVolts
            if {$time > $release && [::conv::bit $validVolts $vdd] eq "1"} {
                set first $edge
                break
            }
        }
        set wakeTime $noValid
        if {$first ne {} && $rise ne {}} {
            lassign $first time state expected validVolts code2 code1 code0
            set code [::conv::decode $code2 $code1 $code0 $vdd]
            if {$code eq $expected} {
                set wakeTime [expr {$rise - $release}]
            } else {
                lappend report [format "first valid code after %.2f ns is %s, expected %s" $release $code $expected]
            }
        }
        if {$wakeTime > $worst} {
            set worst $wakeTime
        }
    }
    return [list errors $errors t_valid_ns $worst report $report]
}
