# Whole-macro conversion from power-down

source [file join [pwd] scripts core_bench.tcl]
source [file join $root scripts conv_score.tcl]
source [file join $root scripts wake_states.tcl]

set vdd [setting SIGNOFF_VDD]
set dir [setting SIGNOFF_DIR]
set fsMhz [setting SIGNOFF_FS_MHZ 200]
set period [expr {1000.0 / $fsMhz}]
set firstEdge 2.0
set limit 50.0
set overdrive 0.005
set sleepCycles 6
set offRail 0.05
set start [clock milliseconds]

# Trim at 200 MS/s
set code [run_trim $dir 5.0]

# Build the sample plan: one input value a cycle, with wake-ups around it
proc edge_time {cycle} {
    return [expr {$::firstEdge + $cycle * $::period}]
}

set inputs {}
set events {{0 1}}
set wakes {}
proc add_sample {volts} {
    lappend ::inputs $volts
}

# Sleep, then release PD at a phase of the clock; the input stays 5 mV from the
# middle tap from power-down until the first code is overdue
proc wake_up {volts sleepCycles phase} {
    for {set i 0} {$i < $sleepCycles} {incr i} {
        add_sample $volts
    }
    set release [expr {[edge_time [expr {[llength $::inputs] - 1}]] + $phase * $::period}]
    lappend ::events [list $release 0]
    lappend ::wakes [list $release $phase $volts]
    while {[edge_time [expr {[llength $::inputs] + 2}]] < $release + $::limit + 2 * $::period} {
        add_sample $volts
    }
}

# Power down once the last scored code has been read; two filler samples are never scored
proc fall_asleep {} {
    add_sample [ideal_tap 4]
    add_sample [ideal_tap 4]
    lappend ::events [list [expr {[edge_time [llength $::inputs]] - 0.4 * $::period + 1.0}] 1]
}

# 5 mV after full-scale samples of both signs, opposite sign first, then the same sign
proc overdrive_pairs {k} {
    set tap [ideal_tap $k]
    foreach {before after} [list 0.98 [expr {$tap - $::overdrive}] 0.82 [expr {$tap + $::overdrive}] \
            0.98 [expr {$tap + $::overdrive}] 0.82 [expr {$tap - $::overdrive}]] {
        add_sample $before
        add_sample $after
    }
}

set middle [ideal_tap 4]
set above [expr {$middle + $overdrive}]
set below [expr {$middle - $overdrive}]

# First wake-up from the start, then every code up and down
wake_up $above 3 0.0
for {set n 0} {$n <= 7} {incr n} {
    add_sample [expr {0.83 + 0.02 * $n}]
}
for {set n 7} {$n >= 0} {incr n -1} {
    add_sample [expr {0.83 + 0.02 * $n}]
}
fall_asleep

# Later wake-ups from full power-down at the other clock phases
foreach phase {0.25 0.5 0.75} volts [list $below $above $below] k {1 4 7} {
    wake_up $volts $sleepCycles $phase
    overdrive_pairs $k
    fall_asleep
}
set cycles [llength $inputs]
set stop [expr {[edge_time $cycles] + 0.5 * $period}]

# Stimulus: the input changes the macro's input delay after each CLK fall (bench_common.tcl);
# PD edges are centred on their times
set changeTimes {}
for {set n 0} {$n < $cycles} {incr n} {
    lappend changeTimes [expr {[edge_time $n] - 0.5 * $period + $macroInputDelay}]
}
set pdTimes {0}
set pdValues [list $vdd]
foreach event [lrange $events 1 end] {
    lassign $event time level
    lappend pdTimes [expr {$time - 0.05}]
    lappend pdValues [expr {$level * $vdd}]
}

set deck [concat [deck_head "ravslice conversion from power-down" 1] [reference_sources]]
lappend deck \
    "vin IN 0 [staircase $changeTimes $inputs 0.1]" \
    "rin IN VIN 200" \
    "vclk CLKS 0 pulse(0 {vdd} [format %.4gn [expr {$firstEdge - 0.05}]] 100p 100p [format %.4gn [expr {0.5 * $period - 0.1}]] [format %.4gn $period])" \
    "rclk CLKS CLK 50" \
    "vpd PDS 0 [staircase $pdTimes $pdValues 0.1]" \
    "rpd PDS PD 50"
foreach bit {2 1 0} {
    set rail [expr {($code >> $bit) & 1 ? "VDD" : "VSS"}]
    lappend deck "rbias$bit $rail BIAS$bit 1k"
}
lappend deck \
    "xdut VDD VSS VIN VREFH VREFL IREF CLK PD BIAS2 BIAS1 BIAS0 CODE2 CODE1 CODE0 VALID ravslice" \
    "cload2 CODE2 0 5f" \
    "cload1 CODE1 0 5f" \
    "cload0 CODE0 0 5f" \
    "cloadv VALID 0 5f" \
    ".end"
set deckPath [file join $dir conv.sp]
write_deck $deckPath $deck

# Run the transient once and keep the outputs and the bias lines
set vectors {v(valid) v(code2) v(code1) v(code0) v(vin) v(pd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbc) v(xdut.cclk)}
set session [::spice::start $deckPath [file join $dir conv.log]]
::spice::send $session "save [join $vectors { }]"
::spice::transient $session $coreStep [format %.4gn $stop]
set waves [read_waves $session [file join $dir conv.data] $vectors]
::spice::stop $session
set times [dict get $waves time_ns]

# Every wake-up must start from full power-down
set shallow 0
foreach wake $wakes {
    lassign $wake release
    set at [expr {$release - 0.1}]
    set vbn [value_at $times [dict get $waves v(xdut.vbn)] $at]
    set vbp [value_at $times [dict get $waves v(xdut.vbp)] $at]
    set vbc [value_at $times [dict get $waves v(xdut.vbc)] $at]
    puts [format "# before release at %.2f ns: VBN %.4f VBP %.4f VBC %.4f V" $release $vbn $vbp $vbc]
    if {$vbn > $offRail || $vbc > $offRail || $vbp < $vdd - $offRail} {
        puts [format "# sleep before %.2f ns did not reach full power-down" $release]
        incr shallow
    }
}

# Input changes against the CCLK falls
set falls {}
set previous {}
foreach time $times volts [dict get $waves v(xdut.cclk)] {
    if {$previous ne {} && $previous >= 0.5 * $vdd && $volts < 0.5 * $vdd} {
        lappend falls $time
    }
    set previous $volts
}
set gaps {}
foreach change $changeTimes {
    set last {}
    foreach fall $falls {
        if {$fall > $change} {
            break
        }
        set last $fall
    }
    if {$last ne {} && $change - $last < $period} {
        lappend gaps [expr {$change + 0.05 - $last}]
    }
}
if {[llength $gaps] == 0} {
    puts stderr "conv: no CCLK fall precedes an input change, so the clock never ran"
    exit 1
}
puts [format "# input changes %.3f to %.3f ns after the CCLK fall" [tcl::mathfunc::min {*}$gaps] [tcl::mathfunc::max {*}$gaps]]

# An input that changes before the input switch has opened would score the stimulus, not the
# macro. The fall is taken at the first saved point past half the supply, so the gap may read
# up to one step short; 0.9 ns is the floor.
if {[tcl::mathfunc::min {*}$gaps] < 0.9} {
    puts stderr "conv: the input changes less than 0.9 ns after a CCLK fall, inside the amplify or hold phase"
    exit 1
}

# Score each registered code
set edgeTimes {}
set expected {}
for {set m 0} {$m <= $cycles} {incr m} {
    lappend edgeTimes [edge_time $m]
    lappend expected [expr {$m >= 2 ? [ideal_code [lindex $inputs [expr {$m - 2}]]] : 0}]
}
set records [code_records $waves $edgeTimes $expected $events $limit $period]
set wakeRises {}
foreach wake $wakes {
    lassign $wake release phase volts
    set rise [::conv::crossing $times [dict get $waves v(valid)] [expr {$vdd / 2}] $release]
    lappend wakeRises [list $release $rise]
    set each [::conv::score $records [list [list $release $rise]] $vdd]
    puts [format "# wake-up at phase %.2f, input %.3f V: %.3f ns" $phase $volts [dict get $each t_valid_ns]]
}
set result [::conv::score $records $wakeRises $vdd]

# Write the code table for the demo and the datasheet plot
set tablePath [file join $dir conv_codes.txt]
set channel [open $tablePath w]
puts $channel "edge_ns sample_v expected code valid state"
foreach record $records {
    lassign $record time state wanted valid c2 c1 c0
    set m [expr {round(($time - $firstEdge) / $period)}]
    set sample [expr {$m >= 2 ? [lindex $inputs [expr {$m - 2}]] : "-"}]
    set got [::conv::decode $c2 $c1 $c0 $vdd]
    puts $channel [format "%.3f %s %d %s %s %s" $time $sample $wanted $got [::conv::bit $valid $vdd] $state]
}
close $channel

foreach line [dict get $result report] {
    puts "# $line"
}
puts "errors = [dict get $result errors]"
puts [format "t_valid_ns = %.3f" [dict get $result t_valid_ns]]
puts [format "samples = %d" [llength $records]]
puts [format "shallow_sleeps = %d" $shallow]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {$shallow} {
    puts stderr "conv: $shallow wake-ups did not start from full power-down"
    exit 1
}
