# Model parameters and level runs in Icarus

namespace eval ::model {}

# Write the model's parameter file
# taps: seven tap voltages; offsets: dict of bias code to seven offsets in mV;
# settles: dict of bias code to settling time in ns
proc ::model::write_parameters {path comments taps offsets settles sigma} {
    if {[llength $taps] != 7} {
        error "[llength $taps] taps, expected 7"
    }
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach volts $taps k {1 2 3 4 5 6 7} {
        lappend lines [format "tap %d %.7f" $k [::model::number $volts]]
    }
    dict for {code values} $offsets {
        if {[llength $values] != 7} {
            error "[llength $values] offsets at code $code, expected 7"
        }
        foreach mv $values k {1 2 3 4 5 6 7} {
            lappend lines [format "offset_mv %d %d %.4f" $code $k [::model::number $mv]]
        }
    }
    dict for {code ns} $settles {
        lappend lines [format "settle_ns %d %.3f" $code [::model::number $ns]]
    }
    lappend lines [format "sigma_mv %.3f" [::model::number $sigma]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::model::number {text} {
    if {![string is double -strict $text]} {
        error "not a number: '$text'"
    }
    return $text
}

# Compile the level harness around the model and the control
proc ::model::compile {root image parameters bias} {
    set sources [list \
        [file join $root model levels_tb.sv] \
        [file join $root model ravslice_model.sv] \
        [file join $root rtl ctrl.sv]]
    exec iverilog -g2012 -o $image -DMODEL_PARAMETERS="$parameters" \
        -Plevels_tb.BIAS=$bias {*}$sources 2>@1
}

# Run the harness; returns its output and fails when vvp fails
proc ::model::simulate {image} {
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    return $output
}

# The seven levels from the harness's output, in V
proc ::model::parse_levels {output} {
    set levels [dict create]
    set done 0
    foreach line [split $output \n] {
        if {[regexp {^model: level (\d+) = (\S+) V} $line -> k volts]} {
            if {![string is double -strict $volts] || $k < 1 || $k > 7 || [dict exists $levels $k]} {
                error "model: bad level line '$line'"
            }
            dict set levels $k $volts
        } elseif {[regexp {^model: search done} $line]} {
            set done 1
        }
    }
    if {!$done} {
        error "model: the level search did not finish"
    }
    if {[dict size $levels] != 7} {
        error "model: [dict size $levels] levels, expected 7"
    }
    return [lmap k {1 2 3 4 5 6 7} {dict get $levels $k}]
}

# Find the model's seven levels at a bias code, printing the harness's lines
proc ::model::levels {root dir parameters bias} {
    set image [file join $dir model_levels.vvp]
    ::model::compile $root $image $parameters $bias
    set output [::model::simulate $image]
    foreach line [split $output \n] {
        if {[string match "model:*" $line]} {
            puts $line
        }
    }
    return [::model::parse_levels $output]
}

# Run the slow ramp at a seed; returns its "volts code" pairs
proc ::model::ramp {root dir parameters seed} {
    set image [file join $dir ramp.vvp]
    set samples [file join $dir ramp.txt]
    exec iverilog -g2012 -o $image -DMODEL_PARAMETERS="$parameters" -DRAMP_OUTPUT="$samples" \
        -Pramp_tb.SEED=$seed [file join $root model ramp_tb.sv] \
        [file join $root model ravslice_model.sv] [file join $root rtl ctrl.sv] 2>@1
    set output [::model::simulate $image]
    foreach line [split $output \n] {
        if {[string match "model:*" $line]} {
            puts $line
        }
    }
    set channel [open $samples r]
    set pairs [::ramp::read_pairs [read $channel]]
    close $channel
    return $pairs
}

# Shift of each level, in mV, from the other slices' kick on VIN
# mean is VIN's mean over the amplify phase with the input held at low; the kick scales with
# the sum of the other taps' distance from the input, so each level moves by that sum at its
# own tap times the measured kick a volt, the other way.
proc ::model::kick_shifts {taps low mean} {
    foreach value [concat $taps [list $low $mean]] {
        if {![string is double -strict $value]} {
            error "model: kick input '$value' is not a number"
        }
    }
    set spread 0.0
    foreach volts $taps {
        set spread [expr {$spread + $volts - $low}]
    }
    if {!($spread > 0)} {
        error "model: the taps do not lie above the held input"
    }
    set kick [expr {($mean - $low) / $spread}]
    set shifts {}
    foreach volts $taps {
        set others 0.0
        foreach other $taps {
            set others [expr {$others + $other - $volts}]
        }
        lappend shifts [expr {-1000.0 * $kick * $others}]
    }
    return $shifts
}
