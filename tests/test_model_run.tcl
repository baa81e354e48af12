# Model parameter files and level search

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
set root [file dirname $here]
source [file join $root scripts model_run.tcl]
source [file join $root scripts levels_worst.tcl]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "  FAIL $tool is not installed"
        exit 1
    }
}
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set work [file join $temporary ravslice_model_run_[pid]]
file mkdir $work

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

puts "parameter file of known values"
set taps {0.8405 0.8601 0.8800 0.9000 0.9199 0.9400 0.9594}
set offsets {1.5 -2.25 0.0 0.4 -0.7 3.1 -1.2}
set path [file join $work known.txt]
::model::write_parameters $path {"known values"} $taps [dict create 7 $offsets] {7 12.5 1 16.0} 0
set channel [open $path r]
set text [read $channel]
close $channel
check "comment line first" {[string match "# known values\n*" $text]}
check "tap line" {[regexp -line {^tap 1 0\.8405000$} $text]}
check "offset line" {[regexp -line {^offset_mv 7 2 -2\.2500$} $text]}
check "settle lines" {[regexp -line {^settle_ns 7 12\.500$} $text] && [regexp -line {^settle_ns 1 16\.000$} $text]}
check "sigma line" {[regexp -line {^sigma_mv 0\.000$} $text]}
check_error "six taps" {::model::write_parameters [file join $work short.txt] {} [lrange $taps 0 5] {} {} 0} "6 taps, expected 7"
check_error "garbled offset" {::model::write_parameters [file join $work bad.txt] {} $taps {7 {1 2 3 4 5 6 x}} {} 0} "not a number: 'x'"

puts "model levels of the known file"
set levels [::model::levels $root $work $path 7]
set worst 0.0
foreach level $levels tap $taps offset $offsets {
    set worst [expr {max($worst, abs($level - ($tap + 1.0e-3 * $offset)))}]
}
check "seven levels" {[llength $levels] == 7}
check "each level is its tap plus its offset within 2 uV" {$worst < 2.0e-6}

puts "offsets at another code leave code 7 alone"
set path [file join $work other_code.txt]
::model::write_parameters $path {} $taps [dict create 3 $offsets] {} 0
set levels [::model::levels $root $work $path 7]
set worst 0.0
foreach level $levels tap $taps {
    set worst [expr {max($worst, abs($level - $tap))}]
}
check "levels sit on the taps" {$worst < 2.0e-6}

puts "a garbled parameter file stops the model"
set path [file join $work garbled.txt]
write_file $path "tap 1 0.84x\n"
check_error "bad number" {::model::levels $root $work $path 7} "model: vvp failed*bad parameter line*"
write_file $path "gain 3\n"
check_error "unknown name" {::model::levels $root $work $path 7} "model: vvp failed*unknown parameter*"
check_error "missing file" {::model::levels $root $work [file join $work none.txt] 7} "model: vvp failed*cannot open*"

puts "harness output"
set lines {}
for {set k 1} {$k <= 7} {incr k} {
    lappend lines "model: level $k = 0.[expr {820 + 20 * $k}]0000 V at bias code 7"
}
lappend lines "model: search done, resolution 1.0 uV"
check "seven levels read" {[::model::parse_levels [join $lines \n]] eq {0.8400000 0.8600000 0.8800000 0.9000000 0.9200000 0.9400000 0.9600000}}
check_error "no done line" {::model::parse_levels [join [lrange $lines 0 6] \n]} "model: the level search did not finish"
check_error "a level missing" {::model::parse_levels [join [lrange $lines 1 end] \n]} "model: 6 levels, expected 7"
check_error "a level twice" {::model::parse_levels [join [linsert $lines 0 [lindex $lines 0]] \n]} "model: bad level line*"
check_error "garbled level" {::model::parse_levels [join [lreplace $lines 2 2 "model: level 3 = 0.88o V at bias code 7"] \n]} "model: bad level line*"
check_error "level 8" {::model::parse_levels [join [lreplace $lines 6 6 "model: level 8 = 0.96 V at bias code 7"] \n]} "model: bad level line*"

puts "worst difference from the transistors"
set result [::levels::worst {1 2 3} {0.8400 0.8600 0.8800} {0.8412 0.8593 0.8800}]
check "1.2 mV at slice 1 beats 0.7 mV at slice 2" {[dict get $result tap] == 1 && [close_to [dict get $result worst_mv] 1.2 1e-9]}
set result [::levels::worst {1 2 3} {0.8400 0.8600 0.8800} {0.8407 0.8588 0.8800}]
check "0.7 mV at slice 1 loses to 1.2 mV at slice 2" {[dict get $result tap] == 2 && [close_to [dict get $result worst_mv] 1.2 1e-9]}
check_error "a transistor level missing" {::levels::worst {1 2} {0.84 0.86} {0.84}} "*levels and 1 taps*"

puts "kick shifts with a known answer"
# Taps 0.84 to 0.96 V and the input held at 0.82 V: the taps lie 0.56 V above it in all, so
# a 5.6 mV kick is 10 mV a volt; level 1 has 0.42 V of others above it and level 7 0.42 V below.
set shifts [::model::kick_shifts {0.84 0.86 0.88 0.90 0.92 0.94 0.96} 0.82 0.8256]
check "level 1 moves down 4.2 mV" {[close_to [lindex $shifts 0] -4.2 1e-9]}
check "level 4 stays" {[close_to [lindex $shifts 3] 0.0 1e-9]}
check "level 7 moves up 4.2 mV" {[close_to [lindex $shifts 6] 4.2 1e-9]}
check "a kick below the input moves the levels the other way" \
    {[close_to [lindex [::model::kick_shifts {0.84 0.86 0.88 0.90 0.92 0.94 0.96} 0.82 0.8144] 0] 4.2 1e-9]}
check_error "garbled mean" {::model::kick_shifts {0.84 0.86} 0.82 none} "*not a number*"
check_error "taps below the input" {::model::kick_shifts {0.80 0.81} 0.82 0.83} "*do not lie above*"

file delete -force $work
finish
