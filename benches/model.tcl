# Model parameters from block runs, checked against the analog core

source [file join [pwd] scripts core_bench.tcl]
source [file join $root scripts ladder_taps.tcl]
source [file join $root scripts settling.tcl]
source [file join $root scripts levels_worst.tcl]
source [file join $root scripts model_run.tcl]

set dir [setting SIGNOFF_DIR]
set vdd [setting SIGNOFF_VDD]
set corner [setting SIGNOFF_CORNER]
set period 5.0
set code 7
set taps {1 2 3 4 5 6 7}
set start [clock milliseconds]

proc elapsed {since} {
    return [format %.1f [expr {([clock milliseconds] - $since) / 1000.0}]]
}

# Solve the ladder
set stage [clock milliseconds]
set deckPath [file join $dir model_ladder.sp]
write_deck $deckPath [ladder_deck "ravslice model ladder"]
set session [::spice::start $deckPath [file join $dir model_ladder.log]]
set tapVolts [ladder_taps $session]
::spice::stop $session
foreach k $taps volts $tapVolts {
    puts [format "tap%d_v = %.6f" $k $volts]
}
puts "ladder_s = [elapsed $stage]"

# Search one slice's threshold at each tap position
# Each position is its own deck with the ladder, the bias and one slice; the offset is taken
# against that deck's own tap at the end of the warm-up, as the offset bench takes it. Two
# warm-up cycles are enough because each transient starts from its operating point, as in
# the trim.
set stage [clock milliseconds]
set sliceWarmup 2
set slicePoints 3
set sliceRounds 4
set sliceSpan 0.012
set session {}
set offsets {}
puts [format "# slice search: %.3f mV brackets" [expr {2000.0 * $sliceSpan / ($slicePoints + 1) ** $sliceRounds}]]

proc slice_runner {trials} {
    global session period sliceWarmup k
    set values [lindex $trials 0]
    set watch [lrepeat [llength $values] $k]
    return [list [run_staircase $session $values $watch $period $sliceWarmup]]
}

foreach k $taps {
    set deckPath [file join $dir model_slice$k.sp]
    write_deck $deckPath [core_deck "ravslice model slice at tap $k" [list $k] [expr {$slicePoints + 2}] \
        $period $sliceWarmup $code]
    if {$session eq {}} {
        set session [::spice::start $deckPath [file join $dir model_slices.log]]
    } else {
        ::spice::send $session "source $deckPath"
    }
    ::spice::send $session "save v(therm$k) v(tap$k)"
    set reference [ideal_tap $k]
    set bracket [list [expr {$reference - $sliceSpan}] [expr {$reference + $sliceSpan}]]
    lassign [::search::thresholds slice_runner [list $bracket] $slicePoints $sliceRounds] found crossings
    set own [measure_at $session "v(TAP$k)" [format %.4gn [expr {2.0 + $sliceWarmup * $period}]]]
    set offset [expr {1000.0 * ([lindex $found 0] - $own)}]
    lappend offsets $offset
    puts [format "slice%d_threshold_mv = %.3f" $k [expr {1000.0 * [lindex $found 0]}]]
    puts [format "slice%d_offset_mv = %.3f" $k $offset]
    if {$crossings} {
        puts "# slice at tap $k: $crossings non-monotone decisions"
    }
    ::spice::send $session "destroy all"
}
::spice::stop $session
puts "slices_s = [elapsed $stage]"

# Measure what the other six slices' input switches do to VIN
# When the input switches close, each gm1 input gate comes from its own tap onto VIN, so VIN
# is kicked through its 200 ohm source by the sum of the other taps' distance from it. With
# VIN held at the lowest tap the kick is largest; its mean over the amplify phase, scaled by
# each level's own sum of distances, is the shift that seven slices on one input give each
# level and a slice alone does not.
set stage [clock milliseconds]
set kickWarmup 3
set deck [core_deck "ravslice model kickback" $taps 2 $period $kickWarmup $code]
set deckPath [file join $dir model_kick.sp]
write_deck $deckPath $deck
set session [::spice::start $deckPath [file join $dir model_kick.log]]
set low [ideal_tap 1]
::spice::send $session "alterparam s0=$low"
::spice::send $session "alterparam s1=$low"
::spice::send $session "save v(vin) v(xslice4.smp) v(xslice4.lat)"
::spice::send $session reset
set edge [sample_edge 0 $period $kickWarmup]
::spice::transient $session $coreStep [format %.4gn [expr {$edge + $period}]]
set from [format %.4gn [expr {$edge - 0.5 * $period}]]
set opened [measure $session kick_on "when v(xslice4.smp)=[expr {0.5 * $vdd}] rise=1 from=$from"]
set strobe [measure $session kick_strobe "when v(xslice4.lat)=[expr {0.5 * $vdd}] rise=1 from=[format %.6g $opened]"]
set mean [measure $session kick_mean "avg v(vin) from=[format %.6g $opened] to=[format %.6g $strobe]"]
::spice::stop $session
puts [format "# kickback: VIN %.3f mV above the lowest tap over a %.2f ns amplify phase" \
    [expr {1000.0 * ($mean - $low)}] [expr {1e9 * ($strobe - $opened)}]]
set shifted {}
foreach k $taps offset $offsets shift [::model::kick_shifts $tapVolts $low $mean] {
    puts [format "slice%d_kick_mv = %.3f" $k $shift]
    lappend shifted [expr {$offset + $shift}]
}
set offsets $shifted
puts "kick_s = [elapsed $stage]"

# Time the bias lines after PD falls
# The core deck is reused with PD falling at 5 ns and CCLK held low, as the control holds it
# until the bias has settled. Each line must come within 1 % and 10 mV of its running level.
set stage [clock milliseconds]
set release 5.05
set window 60.0
set deck [core_deck "ravslice model bias settling" $taps 1 $period 1 $code]
set at [lsearch -exact $deck "vpd PD 0 0"]
set deck [lreplace $deck $at $at ".param pdon=1" "vpd PD 0 pwl(0 {vdd*pdon} 5n {vdd*pdon} 5.1n 0)"]
set at [lsearch -glob $deck "vclk CLKS *"]
set deck [lreplace $deck $at $at "vclk CLKS 0 0"]
if {[llength [lsearch -all -glob $deck "vpd *"]] != 1 || [llength [lsearch -all -glob $deck "vclk *"]] != 1} {
    error "the core deck's PD or clock source was not replaced"
}
set deckPath [file join $dir model_settle.sp]
write_deck $deckPath $deck
set session [::spice::start $deckPath [file join $dir model_settle.log]]
set lines {vbn vbp vbc}
::spice::send $session "save [join [lmap line $lines {string cat v( $line )}] { }]"
set settles {}
foreach settleCode {7 1} {
    # Take the running point with PD low
    set levels [running_point $session $settleCode {vbn v(vbn) vbp v(vbp) vbc v(vbc)}]
    if {![bias_alive $levels $vdd]} {
        error "bias lines off at code $settleCode: $levels"
    }

    # Run the wake-up and time each line
    ::spice::send $session "alterparam pdon=1"
    ::spice::send $session reset
    ::spice::transient $session $coreStep [format %.4gn [expr {$release + $window}]]
    set waves [read_waves $session [file join $dir model_settle_$settleCode.data] \
        [lmap line $lines {string cat v( $line )}]]
    ::spice::send $session "destroy all"
    set parts {}
    foreach line $lines {
        set level [dict get $levels $line]
        lappend parts [::settle::time [dict get $waves time_ns] [dict get $waves v($line)] $level \
            [expr {min(0.01, 0.01 * abs($level))}] $release]
    }
    set settle [::settle::worst $parts]
    if {$settle eq "never"} {
        error "bias lines still moving [format %.0f $window] ns after PD fell at code $settleCode"
    }
    puts "# code $settleCode: VBN VBP VBC settle after [join [lmap part $parts {format %.2f $part}] { }] ns"
    puts [format "settle%d_ns = %.2f" $settleCode $settle]
    dict set settles $settleCode $settle
}
::spice::stop $session
puts "settle_s = [elapsed $stage]"

# Write the parameters and find the model's levels
set stage [clock milliseconds]
set parameters [file join $dir model_parameters.txt]
::model::write_parameters $parameters \
    [list "Model parameters written by benches/model.tcl at corner $corner" \
        "Taps from the ladder in DC, offsets from one slice at each tap and the other slices' kickback, nominal devices" \
        "sigma_mv 0 gives the nominal levels"] \
    $tapVolts [dict create $code $offsets] $settles 0
set modelLevels [::model::levels $root $dir $parameters $code]
foreach k $taps level $modelLevels {
    puts [format "model_level%d_mv = %.3f" $k [expr {1000.0 * $level}]]
}
puts "model_s = [elapsed $stage]"

# Search the transistors' levels, seven slices on one input
# The brackets are centred on the model's levels. A level outside its bracket misses the row
# anyway, so the search is repeated around the ideal taps to give its figure.
set stage [clock milliseconds]
set coreWarmup 2
set corePoints 3
set coreRounds 3
set coreSpan 0.003
set samples [expr {7 * ($corePoints + 2)}]
puts [format "# core search: %.3f mV brackets" [expr {2000.0 * $coreSpan / ($corePoints + 1) ** $coreRounds}]]
set deckPath [file join $dir model_core.sp]
write_deck $deckPath [core_deck "ravslice model core levels" $taps $samples $period $coreWarmup $code]
set session [::spice::start $deckPath [file join $dir model_core.log]]
::spice::send $session "save [join [lmap k $taps {string cat v(therm $k )}] { }]"

# Interleave the taps so that each sample follows another tap's
proc core_runner {trials} {
    global session period coreWarmup taps
    return [run_interleaved $session $trials $taps $period $coreWarmup]
}

set brackets [lmap level $modelLevels {list [expr {$level - $coreSpan}] [expr {$level + $coreSpan}]}]
if {[catch {::search::thresholds core_runner $brackets $corePoints $coreRounds} outcome]} {
    puts "# core search around the model's levels failed: $outcome"
    set brackets [lmap k $taps {list [expr {[ideal_tap $k] - 0.012}] [expr {[ideal_tap $k] + 0.012}]}]
    set outcome [::search::thresholds core_runner $brackets $corePoints [expr {$coreRounds + 1}]]
    puts "# core search repeated around the ideal taps: 0.094 mV brackets"
}
lassign $outcome coreLevels crossings
::spice::stop $session
foreach k $taps level $coreLevels {
    puts [format "transistor_level%d_mv = %.3f" $k [expr {1000.0 * $level}]]
}
puts [format "nonmonotone = %d" $crossings]
puts "core_s = [elapsed $stage]"

# Compare the model with the transistors
set result [::levels::worst $taps $modelLevels $coreLevels]
foreach k $taps difference [dict get $result errors] {
    puts [format "difference%d_mv = %.3f" $k $difference]
}
puts [format "worst_level = %d" [dict get $result tap]]
puts [format "level_error_mv = %.3f" [dict get $result worst_mv]]
puts "run_s = [elapsed $start]"
