# Settling time of a waveform against a reference level

namespace eval ::settle {}

# Time after release from which the waveform stays within tolerance of the reference,
# or "never" when it is still outside at the end
proc ::settle::time {times values reference tolerance release} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform of [llength $times] times and [llength $values] values"
    }
    foreach number [list $reference $tolerance $release] {
        if {![string is double -strict $number]} {
            error "not a number: '$number'"
        }
    }
    if {$tolerance <= 0} {
        error "tolerance $tolerance is not positive"
    }
    if {$release < [lindex $times 0] || $release > [lindex $times end]} {
        error "release at $release outside the waveform"
    }

    # Find the last sample outside the band
    set lastOut -1
    set previous {}
    set index 0
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "sample $index is not a number: '$time' '$value'"
        }
        if {$previous ne {} && $time < $previous} {
            error "time runs backwards at sample $index"
        }
        if {$time >= $release && abs($value - $reference) > $tolerance} {
            set lastOut $index
        }
        set previous $time
        incr index
    }
    if {$lastOut < 0} {
        return 0.0
    }
    if {$lastOut == [llength $times] - 1} {
        return never
    }

    # Interpolate where the distance comes back to the tolerance
    set t0 [lindex $times $lastOut]
    set t1 [lindex $times [expr {$lastOut + 1}]]
    set d0 [expr {abs([lindex $values $lastOut] - $reference)}]
    set d1 [expr {abs([lindex $values [expr {$lastOut + 1}]] - $reference)}]
    set at [expr {$d0 == $d1 ? $t1 : $t0 + ($d0 - $tolerance) / ($d0 - $d1) * ($t1 - $t0)}]
    return [expr {$at - $release}]
}

# Largest of several settling times; one that never settles wins
proc ::settle::worst {settles} {
    if {[llength $settles] == 0} {
        error "no settling times"
    }
    set worst 0.0
    foreach settle $settles {
        if {$settle eq "never"} {
            return never
        }
        if {![string is double -strict $settle]} {
            error "not a settling time: '$settle'"
        }
        set worst [expr {max($worst, $settle)}]
    }
    return $worst
}
