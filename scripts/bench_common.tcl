# Shared pieces of the command benches

set root [file normalize [pwd]]
source [file join $root scripts spice_session.tcl]

# Read a setting that signoff passes in the environment
proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq {}} {
        error "$name is not set: run this bench through signoff"
    }
    return $default
}

# Delay from a CLK fall of the whole macro to the input's change, in ns. The input must change
# 1 ns or more after the CCLK fall, inside auto-zero, as the sampling window asks. CCLK
# falls 0.6 to 1.0 ns after CLK through the control, and the input switch opens up to
# 0.92 ns after the CCLK fall (window bench), so the input changes 2.2 ns after the CLK
# fall; the next input switch closes 3.7 ns or more after that fall.
set macroInputDelay 2.2

# Ideal ladder taps in volts
proc ideal_tap {k} {
    return [expr {0.82 + 0.02 * $k}]
}

# Code that an ideal quantizer gives for an input
proc ideal_code {volts} {
    set code 0
    for {set k 1} {$k <= 7} {incr k} {
        if {$volts > [ideal_tap $k]} {
            incr code
        }
    }
    return $code
}

# Deck head: models, cells, the levels above the leaves and the kit's logic cells
proc deck_head {title {withLogic 0}} {
    global root
    set lines [list $title]
    lappend lines ".include [setting SIGNOFF_HEADER]"
    lappend lines ".include [setting SIGNOFF_NETLIST]"
    if {$withLogic} {
        lappend lines ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        lappend lines ".include [file join $root build ctrl ctrl.spice]"
        lappend lines ".include [file join $root spice ravslice.spice]"
    }
    # Take KLU with trapezoidal integration: it took about half the CPU time of Sparse with gear
    # on the analog core, and every bench gave the same verdicts at both settings
    lappend lines ".option method=trap klu"
    return $lines
}

proc write_deck {path deck} {
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Supply, ladder references and the bias reference current
proc reference_sources {} {
    return [list \
        "vdd VDD 0 {vdd}" \
        "vss VSS 0 0" \
        "vrefh REFH 0 0.98" \
        "rrefh REFH VREFH 10" \
        "vrefl REFL 0 0.82" \
        "rrefl REFL VREFL 10" \
        "vref_supply REFSUP 0 {vdd}" \
        "iref REFSUP IREF 20u"]
}

# PWL text for a staircase with real edges
proc staircase {times values edge} {
    set points [list 0 [lindex $values 0]]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] previous [lrange $values 0 end-1] {
        lappend points [format %.4gn $time] $previous [format %.4gn [expr {$time + $edge}]] $value
    }
    return "pwl([join $points { }])"
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc read_columns {path} {
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    foreach name $names {
        set columns($name) {}
    }
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "$path: a row of [llength $fields] fields under [llength $names] names"
        }
        foreach name $names field $fields {
            lappend columns($name) $field
        }
    }
    close $channel
    return [array get columns]
}

# Linear interpolation of a sampled waveform
proc value_at {times values at} {
    set count [llength $times]
    if {$count < 2 || $at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Run a measure and return its value; a failed measure must not leave an old value
proc measure {session name spec} {
    set lines [::spice::send $session "meas tran $name $spec"]
    foreach line $lines {
        if {[regexp "^$name\\s*=\\s*(\\S+)" [string trim $line] -> value]} {
            return [::spice::seconds $value]
        }
    }
    error "measure $name gave no value"
}

# Write vectors to a file and read them back by lower-case name, with time in ns
proc read_waves {session path vectors} {
    ::spice::send $session "set wr_singlescale"
    ::spice::send $session "set wr_vecnames"
    ::spice::send $session "wrdata $path [join $vectors { }]"
    set waves {}
    foreach {name values} [read_columns $path] {
        dict set waves [string tolower $name] $values
    }
    if {![dict exists $waves time]} {
        error "$path has no time column"
    }
    dict set waves time_ns [lmap t [dict get $waves time] {expr {$t * 1e9}}]
    return $waves
}

# Output records {time state expected valid code2 code1 code0}, sampled 60 % into each cycle
proc code_records {waves edgeTimes expected events limit period} {
    set times [dict get $waves time_ns]
    set records {}
    foreach edge $edgeTimes code $expected {
        set at [expr {$edge + 0.6 * $period}]
        if {$at > [lindex $times end]} {
            break
        }
        set record [list $edge [::wake::state $edge $events $limit] $code]
        foreach name {v(valid) v(code2) v(code1) v(code0)} {
            lappend record [value_at $times [dict get $waves $name] $at]
        }
        lappend records $record
    }
    return $records
}

# Set the bias code of the current circuit
proc set_code {session code} {
    foreach bit {2 1 0} {
        ::spice::send $session "alterparam code$bit=[expr {($code >> $bit) & 1}]"
    }
}

# Operating point of the running circuit with PD low at a bias code
# probes maps a name to an ngspice expression. The circuit is left destroyed, so that the
# next run starts from its own operating point.
proc running_point {session code probes} {
    set_code $session $code
    ::spice::send $session "alterparam pdon=0"
    ::spice::send $session reset
    ::spice::send $session op
    set point {}
    foreach {name expression} $probes {
        dict set point $name [::spice::value $session $expression]
    }
    ::spice::send $session "destroy all"
    return $point
}

# Bias lines that run clear of their off rails
proc bias_alive {point vdd} {
    set margin 0.3
    return [expr {[dict get $point vbn] > $margin && [dict get $point vbc] > $margin \
        && [dict get $point vbp] < $vdd - $margin}]
}
