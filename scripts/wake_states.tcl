# Power-down state of the macro at each clock edge

namespace eval ::wake {}

# Check PD events {time level} and return them in time order
proc ::wake::events {events} {
    if {[llength $events] == 0} {
        error "no PD events"
    }
    foreach event $events {
        if {[llength $event] != 2} {
            error "PD event '$event' is not a time and a level"
        }
        lassign $event time level
        if {![string is double -strict $time]} {
            error "PD event time '$time' is not a number"
        }
        if {$level ni {0 1}} {
            error "PD level '$level' is not 0 or 1"
        }
    }
    return [lsort -real -index 0 $events]
}

# State at an edge: sleep while PD is high, waking until the first code is due, then due
proc ::wake::state {time events limit} {
    if {![string is double -strict $time]} {
        error "edge time '$time' is not a number"
    }
    set last {}
    foreach event [::wake::events $events] {
        if {[lindex $event 0] < $time} {
            set last $event
        }
    }
    if {$last eq {}} {
        error "edge at $time before the first PD event"
    }
    lassign $last change level
    if {$level == 1} {
        return sleep
    }
    return [expr {$time >= $change + $limit ? "due" : "waking"}]
}

# Release times, each PD fall that follows a high level
proc ::wake::releases {events} {
    set releases {}
    set previous {}
    foreach event [::wake::events $events] {
        lassign $event time level
        if {$previous == 1 && $level == 0} {
            lappend releases $time
        }
        set previous $level
    }
    return $releases
}
