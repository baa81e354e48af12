# 5 mV decisions after an opposite full-scale sample

source [file join [pwd] scripts core_bench.tcl]

set dir [setting SIGNOFF_DIR]
set vdd [setting SIGNOFF_VDD]
set fsMhz [setting SIGNOFF_FS_MHZ 200]
set period [expr {1000.0 / $fsMhz}]
set warmup 8
set taps {1 2 3 4 5 6 7}
set start [clock milliseconds]

# Trim at 200 MS/s, whatever the rate under test
set code [run_trim $dir 5.0]

# Run the whole core on the pattern at the trimmed code
set thresholds {}
foreach k $taps {
    lappend thresholds [ideal_tap $k]
}
set samples [::overdrive::pattern $taps $thresholds 0.005]
set values {}
foreach sample $samples {
    lappend values [lindex $sample 0]
}
set deckPath [file join $dir overdrive.sp]
write_deck $deckPath [core_deck "ravslice overdrive recovery" $taps [llength $values] $period $warmup $code]
set session [::spice::start $deckPath [file join $dir overdrive.log]]
::spice::send $session "save [join [lmap k $taps {string cat "v(therm" $k ")"}] { }]"
run_pattern $session $values $period $warmup
set readings [read_outputs $session [llength $values] $taps $period $warmup]
::spice::stop $session

# Count every wrong decision, the 5 mV ones beside
set result [::overdrive::score $samples $taps $thresholds $readings $vdd]
foreach line [dict get $result report] {
    puts "# $line"
}
puts "decisions = [dict get $result decisions]"
puts "errors_5mv = [dict get $result errors_5mv]"
puts "errors = [dict get $result errors]"
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
