# 5 mV decisions after an opposite full-scale sample

source [file join [pwd] scripts core_bench.tcl]

set dir [setting SIGNOFF_DIR]
set fsMhz [setting SIGNOFF_FS_MHZ 200]
set period [expr {1000.0 / $fsMhz}]
set warmup 8
set overdrive 0.005
set taps {1 2 3 4 5 6 7}

# Full scale of the other sign, then 5 mV, both signs at every tap
set values {}
set checks {}
foreach k $taps {
    set tap [ideal_tap $k]
    foreach {before after} [list 0.98 [expr {$tap - $overdrive}] 0.82 [expr {$tap + $overdrive}]] {
        lappend values $before
        lappend checks {}
        lappend values $after
        lappend checks [list $k [expr {$after > $tap}]]
    }
}

set deckPath [file join $dir overdrive.sp]
write_deck $deckPath [core_deck "ravslice overdrive recovery" $taps [llength $values] $period $warmup 7]
set session [::spice::start $deckPath [file join $dir overdrive.log]]

# Run every slice on the whole pattern and read the decisions that count
set errors 0
set otherErrors 0
run_pattern $session $values $period $warmup
set vdd [setting SIGNOFF_VDD]
set n 0
foreach value $values check $checks {
    set at [format %.4gn [expr {[sample_edge [expr {$n + 1}] $period $warmup] + 0.25 * $period}]]
    foreach k $taps {
        set volts [measure_at $session "v(THERM$k)" $at]
        set decision [expr {$volts > 0.5 * $vdd}]
        set wanted [expr {$value > [ideal_tap $k]}]
        set firm [expr {$volts > 0.8 * $vdd || $volts < 0.2 * $vdd}]
        if {$check ne {} && [lindex $check 0] == $k} {
            if {$decision != [lindex $check 1] || !$firm} {
                incr errors
                puts [format "# tap %d, %.4f V after full scale: decided %d (%.3f V)" $k $value $decision $volts]
            }
        } elseif {$decision != $wanted || !$firm} {
            incr otherErrors
        }
    }
    incr n
}
::spice::stop $session
puts "decisions = [llength [lsearch -all -not $checks {}]]"
puts "other_errors = $otherErrors"
puts "errors = $errors"
