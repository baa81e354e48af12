# Whole-macro conversion from power-down

source [file join [pwd] scripts bench_common.tcl]
source [file join $root scripts conv_score.tcl]

set vdd [setting SIGNOFF_VDD]
set dir [setting SIGNOFF_DIR]
set fsMhz [setting SIGNOFF_FS_MHZ 200]
set period [expr {1000.0 / $fsMhz}]
set firstEdge 2.0
set limit 50.0
set overdrive 0.005

# Build the sample plan: one input value a cycle, with wake-ups around it
proc edge_time {cycle} {
    return [expr {$::firstEdge + $cycle * $::period}]
}

set inputs {}
set pdChanges {}
proc add_sample {volts} {
    lappend ::inputs $volts
}

# Wake-up hold: stay 5 mV from the middle tap until the first code is overdue
proc wake_up {volts sleepCycles} {
    for {set i 0} {$i < $sleepCycles} {incr i} {
        add_sample $volts
    }
    set release [expr {[edge_time [llength $::inputs]] - $::period + 1.3}]
    lappend ::pdChanges [list $release 0]
    while {[edge_time [expr {[llength $::inputs] + 2}]] < $release + $::limit + 2 * $::period} {
        add_sample $volts
    }
    return $release
}

proc overdrive_pairs {taps} {
    foreach k $taps {
        set tap [ideal_tap $k]
        foreach {before after} [list 0.98 [expr {$tap - $::overdrive}] 0.82 [expr {$tap + $::overdrive}] \
                0.98 [expr {$tap + $::overdrive}] 0.82 [expr {$tap - $::overdrive}]] {
            add_sample $before
            add_sample $after
        }
    }
}

set middle [ideal_tap 4]
set releases {}

# First wake-up above the middle tap, then every code up and down
lappend releases [wake_up [expr {$middle + $overdrive}] 3]
for {set code 0} {$code <= 7} {incr code} {
    add_sample [expr {0.83 + 0.02 * $code}]
}
for {set code 7} {$code >= 0} {incr code -1} {
    add_sample [expr {0.83 + 0.02 * $code}]
}
overdrive_pairs {1 4 7}
add_sample $middle
add_sample $middle

# Sleep after the last scored code has been read, then wake up below the middle tap
set sleepStart [expr {[edge_time [llength $inputs]] - 0.4 * $period + 1.0}]
lappend pdChanges [list $sleepStart 1]
lappend releases [wake_up [expr {$middle - $overdrive}] 4]
overdrive_pairs {4}
add_sample $middle
add_sample $middle
set cycles [llength $inputs]
set stop [expr {[edge_time $cycles] + 0.5 * $period}]

# Stimulus: input changes 1 ns after each falling clock edge
set changeTimes {}
for {set n 0} {$n < $cycles} {incr n} {
    lappend changeTimes [expr {[edge_time $n] - 0.5 * $period + 1.0}]
}
set pdTimes {0}
set pdValues [list $vdd]
foreach change $pdChanges {
    lassign $change time level
    lappend pdTimes $time
    lappend pdValues [expr {$level * $vdd}]
}

set deck [concat [deck_head "ravslice conversion from power-down" 1] [reference_sources]]
lappend deck \
    "vin IN 0 [staircase $changeTimes $inputs 0.1]" \
    "rin IN VIN 200" \
    "vclk CLKS 0 pulse(0 {vdd} [format %.4gn [expr {$firstEdge - 0.05}]] 100p 100p [format %.4gn [expr {0.5 * $period - 0.1}]] [format %.4gn $period])" \
    "rclk CLKS CLK 50" \
    "vpd PDS 0 [staircase $pdTimes $pdValues 0.1]" \
    "rpd PDS PD 50" \
    "rbias2 VDD BIAS2 1k" \
    "rbias1 VDD BIAS1 1k" \
    "rbias0 VDD BIAS0 1k" \
    "xdut VDD VSS VIN VREFH VREFL IREF CLK PD BIAS2 BIAS1 BIAS0 CODE2 CODE1 CODE0 VALID ravslice" \
    "cload2 CODE2 0 5f" \
    "cload1 CODE1 0 5f" \
    "cload0 CODE0 0 5f" \
    "cloadv VALID 0 5f" \
    ".end"
set deckPath [file join $dir conv.sp]
set channel [open $deckPath w]
puts $channel [join $deck \n]
close $channel

# Run the transient once and keep the outputs
set start [clock milliseconds]
set session [::spice::start $deckPath [file join $dir conv.log]]
::spice::send $session "save valid code2 code1 code0 pd vin"
::spice::transient $session 20p [format %.4gn $stop]
::spice::send $session "set wr_singlescale"
::spice::send $session "set wr_vecnames"
set dataPath [file join $dir conv.data]
::spice::send $session "wrdata $dataPath v(VALID) v(CODE2) v(CODE1) v(CODE0) v(VIN) v(PD)"
::spice::stop $session
# Look vectors up in lower case, because ngspice keeps the case in which they were named
foreach {name values} [read_columns $dataPath] {
    set wave([string tolower $name]) $values
}
set times {}
foreach t $wave(time) {
    lappend times [expr {$t * 1e9}]
}

# Sample the registered outputs 60 % into each cycle
set edges {}
set sleepEnd [lindex $releases 0]
for {set m 0} {$m <= $cycles} {incr m} {
    set at [expr {[edge_time $m] + 0.6 * $period}]
    if {$at > [lindex $times end]} {
        break
    }
    set state sleep
    foreach release $releases {
        if {[edge_time $m] > $release} {
            set state [expr {[edge_time $m] >= $release + $limit ? "due" : "waking"}]
        }
    }
    if {[edge_time $m] > $sleepStart && [edge_time $m] < [lindex $releases 1]} {
        set state sleep
    }
    set expected [expr {$m >= 2 ? [ideal_code [lindex $inputs [expr {$m - 2}]]] : 0}]
    set record [list [edge_time $m] $state $expected]
    foreach name {v(valid) v(code2) v(code1) v(code0)} {
        lappend record [value_at $times $wave($name) $at]
    }
    lappend edges $record
}
set wakes {}
set validWave [set wave(v(valid))]
foreach release $releases {
    lappend wakes [list $release [::conv::crossing $times $validWave [expr {$vdd / 2}] $release]]
}
set result [::conv::score $edges $wakes $vdd]

# Write the code table for the demo and the datasheet plot
set tablePath [file join $dir conv_codes.txt]
set channel [open $tablePath w]
puts $channel "edge_ns sample_v expected code valid state"
foreach record $edges {
    lassign $record time state expected valid c2 c1 c0
    set m [expr {round(($time - $firstEdge) / $period)}]
    set sample [expr {$m >= 2 ? [lindex $inputs [expr {$m - 2}]] : "-"}]
    set code [::conv::decode $c2 $c1 $c0 $vdd]
    puts $channel [format "%.3f %s %d %s %s %s" $time $sample $expected $code [::conv::bit $valid $vdd] $state]
}
close $channel

foreach line [dict get $result report] {
    puts "# $line"
}
puts "errors = [dict get $result errors]"
puts [format "t_valid_ns = %.3f" [dict get $result t_valid_ns]]
puts [format "samples = %d" [llength $edges]]
puts [format "run_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
