# Small assertion helpers for the project tests

set failures 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "  ok   $name"
    } else {
        puts "  FAIL $name"
        incr ::failures
    }
}

proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            puts "  ok   $name"
            return
        }
        puts "  FAIL $name: wrong error '$message'"
    } else {
        puts "  FAIL $name: no error"
    }
    incr ::failures
}

proc close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc finish {} {
    if {$::failures} {
        puts "$::failures failures"
        exit 1
    }
}
