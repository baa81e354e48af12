# Worst transition level against the ideal taps

namespace eval ::levels {}

# Error of each level in mV and the largest by magnitude
proc ::levels::worst {taps levels ideals} {
    if {[llength $taps] == 0} {
        error "no levels to judge"
    }
    if {[llength $levels] != [llength $taps] || [llength $ideals] != [llength $taps]} {
        error "[llength $levels] levels and [llength $ideals] taps for [llength $taps] slices"
    }
    set errors {}
    set worst {}
    set worstTap {}
    foreach k $taps level $levels ideal $ideals {
        if {![string is double -strict $level]} {
            error "tap $k has no level: '$level'"
        }
        set error [expr {1000.0 * ($level - $ideal)}]
        lappend errors $error
        if {$worst eq {} || abs($error) > abs($worst)} {
            set worst $error
            set worstTap $k
        }
    }
    return [dict create errors $errors worst_mv [expr {abs($worst)}] signed_mv $worst tap $worstTap]
}
