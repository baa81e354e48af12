# Loop gain margins

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts loop_margin.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_loop_margin_[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]

# Write a loop gain file from poles, a gain and a sign, 40 points a decade
proc write_loop {path gain poles {sign 1}} {
    set channel [open $path w]
    puts $channel " frequency       loopgain        loopgain"
    for {set k 0} {$k <= 320} {incr k} {
        set frequency [expr {1e3 * pow(10.0, $k / 40.0)}]
        set real [expr {$sign * $gain}]
        set imaginary 0.0
        foreach pole $poles {
            # Divide by (1 + j f / pole)
            set b [expr {$frequency / $pole}]
            set d [expr {1.0 + $b * $b}]
            set newReal [expr {($real + $imaginary * $b) / $d}]
            set imaginary [expr {($imaginary - $real * $b) / $d}]
            set real $newReal
        }
        puts $channel [format " %.8e %.8e %.8e" $frequency $real $imaginary]
    }
    close $channel
}

# Unity frequency of a pole loop by bisection on its magnitude
proc exact_unity {gain poles} {
    set low 1e3
    set high 1e11
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $middle / $pole)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc exact_margin {gain poles} {
    set unity [exact_unity $gain $poles]
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($unity / $pole) * 180.0 / acos(-1)}]
    }
    return $margin
}

puts "one-pole loop"
set path [file join $scratch one_pole.data]
write_loop $path 100.0 {1e6}
set result [::loop::margin [::loop::read_gain $path]]
set expected [exact_margin 100.0 {1e6}]
puts [format "  margin %.2f deg, expected %.2f deg" [dict get $result margin_deg] $expected]
check "one-pole margin near 90.6 deg" {[close_to [dict get $result margin_deg] $expected 0.3]}
check "one-pole unity near 100 MHz" {abs([dict get $result unity_hz] / [exact_unity 100.0 {1e6}] - 1.0) < 0.02}
check "one-pole low-frequency gain 100" {[close_to [dict get $result low_gain] 100.0 0.1]}

puts "two-pole loop"
set path [file join $scratch two_pole.data]
write_loop $path 1e4 {1e4 1e8}
set result [::loop::margin [::loop::read_gain $path]]
set expected [exact_margin 1e4 {1e4 1e8}]
puts [format "  margin %.2f deg, expected %.2f deg" [dict get $result margin_deg] $expected]
check "two-pole margin as computed" {[close_to [dict get $result margin_deg] $expected 0.5]}
check "two-pole margin is not the one-pole value" {[dict get $result margin_deg] < 60.0}
check "two-pole unity as computed" {abs([dict get $result unity_hz] / [exact_unity 1e4 {1e4 1e8}] - 1.0) < 0.02}

puts "loops that must fail"
set path [file join $scratch wrong_sign.data]
write_loop $path 100.0 {1e6} -1
check_error "wrong sign at low frequency" {::loop::margin [::loop::read_gain $path]} "*wrong sign*"
set path [file join $scratch three_pole.data]
write_loop $path 1e4 {1e5 1e6 1e7}
check_error "margin below 0 deg" {::loop::margin [::loop::read_gain $path]} "*outside 0 to 180*"
set path [file join $scratch low_gain.data]
write_loop $path 0.5 {1e6}
check_error "loop gain under 1" {::loop::margin [::loop::read_gain $path]} "*not above 1*"
set path [file join $scratch no_crossing.data]
write_loop $path 1e6 {1e14}
check_error "no unity crossing" {::loop::margin [::loop::read_gain $path]} "*never falls through 1*"

puts "worst of several loops"
check "worst first" {[::loop::worst {cmfb_az 52.0 cmfb_amp 61.5}] eq {cmfb_az 52.0}}
check "worst last" {[::loop::worst {cmfb_amp 61.5 cmfb_az 52.0}] eq {cmfb_az 52.0}}
check_error "no margins" {::loop::worst {}} "no margins*"
check_error "margin not a number" {::loop::worst {cmfb_az abc}} "*not a number*"

puts "missing and garbled files"
check_error "missing file" {::loop::read_gain [file join $scratch none.data]} "no loop gain file*"
set path [file join $scratch garbled.data]
foreach {label text pattern} {
    "wrong header" " time v(out)\n 1 2\n" "*header*"
    "text in a row" " frequency t t\n 1e3 1.0 0.0\n 1e4 abc 0.0\n" "*not a number*"
    "short row" " frequency t t\n 1e3 1.0 0.0\n 1e4 1.0\n" "*a row of 2 fields*"
    "one point" " frequency t t\n 1e3 10.0 0.0\n" "*fewer than two points*"
    "falling frequency" " frequency t t\n 1e4 10.0 0.0\n 1e3 1.0 0.0\n" "*does not rise*"
    "empty file" "" "*header*"
} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    check_error $label {::loop::read_gain $path} $pattern
}

file delete -force $scratch
finish
