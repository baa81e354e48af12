# Transition levels of the analog core

source [file join [pwd] scripts core_bench.tcl]
source [file join $root scripts levels_worst.tcl]

set dir [setting SIGNOFF_DIR]
set period 5.0
set warmup 8
set points 3
set rounds 3
set span 0.012
set taps {1 2 3 4 5 6 7}
set samples [expr {7 * ($points + 2)}]
set start [clock milliseconds]

# Trim, then search every tap at the trimmed code
set code [run_trim $dir $period]
set deckPath [file join $dir levels.sp]
write_deck $deckPath [core_deck "ravslice transition levels" $taps $samples $period $warmup $code]
set session [::spice::start $deckPath [file join $dir levels.log]]
::spice::send $session "save [join [lmap k $taps {string cat "v(therm" $k ")"}] { }]"

# Interleave the taps so that each sample follows another tap's
proc levels_runner {trials} {
    global session period warmup taps
    return [run_interleaved $session $trials $taps $period $warmup]
}

set brackets {}
foreach k $taps {
    lappend brackets [list [expr {[ideal_tap $k] - $span}] [expr {[ideal_tap $k] + $span}]]
}
lassign [::search::thresholds levels_runner $brackets $points $rounds] levels crossings
::spice::stop $session

# Report each level against its ideal tap
set ideals [lmap k $taps {ideal_tap $k}]
set result [::levels::worst $taps $levels $ideals]
foreach k $taps level $levels error [dict get $result errors] {
    puts [format "level%d_mv = %.2f" $k [expr {1000.0 * $level}]]
    puts [format "error%d_mv = %.2f" $k $error]
}
puts [format "nonmonotone = %d" $crossings]
puts [format "worst_tap = %d" [dict get $result tap]]
puts [format "error_mv = %.2f" [dict get $result worst_mv]]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
