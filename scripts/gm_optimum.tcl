#!/usr/bin/env tclsh
# Constant-transconductance amplifier sizing

# Equations 9 to 26 of "A High-Speed CMOS Comparator for Use in an ADC", section II.D.
# Values are in SI units (F, V, S, s). A circuit is a dict with the keys cp1, clatch, coc,
# vin, gm_total and time_constants (M, the offset-cancellation time in time constants).

namespace eval gm_optimum {
    variable keys {cp1 clatch coc vin gm_total time_constants}
    variable configurations {single follower two_stage}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
}

proc gm_optimum::fail {message} {
    return -code error "gm_optimum: $message"
}

# Check one value
proc gm_optimum::positive {name value} {
    if {![string is double -strict $value]} {
        fail "$name must be a number, got '$value'"
    }
    if {!($value > 0) || $value == Inf} {
        fail "$name must be positive and finite, got $value"
    }
    return $value
}

# Check a circuit dict
proc gm_optimum::check_circuit {circuit} {
    variable keys
    if {[catch {dict size $circuit}]} {
        fail "circuit '$circuit' is not a dict"
    }
    foreach key $keys {
        if {![dict exists $circuit $key]} {
            fail "circuit has no $key"
        }
        positive $key [dict get $circuit $key]
    }
    dict for {key value} $circuit {
        if {$key ni $keys} {
            fail "unknown circuit key '$key'"
        }
    }
    return $circuit
}

# Read a number with an optional SPICE scale suffix
proc gm_optimum::parse_value {name text} {
    variable suffixes
    set text [string trim $text]
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)$} $text -> number suffix]} {
        if {$suffix ne ""} {
            set number [expr {$number * [dict get $suffixes $suffix]}]
        }
        return [positive $name $number]
    }
    fail "$name must be a number, got '$text'"
}

# Pass voltage of the single stage at time t (9)
proc gm_optimum::single_pass {circuit gm1 t} {
    dict with circuit {}
    return [expr {$vin * $gm1 * $t / ($cp1 + $clatch)}]
}

# Delay of the single stage to a pass voltage (10)
proc gm_optimum::single_delay {circuit vpass gm1} {
    dict with circuit {}
    return [expr {$vpass / $vin * ($cp1 + $clatch) / $gm1}]
}

# Offset-cancellation time constant (11)
proc gm_optimum::autozero_tau {circuit gm2} {
    dict with circuit {}
    return [expr {($cp1 + $coc) / $gm2}]
}

# Response time of the single stage (12)
proc gm_optimum::single_response {circuit vpass gm1 gm2} {
    set M [dict get $circuit time_constants]
    return [expr {[single_delay $circuit $vpass $gm1] + $M * [autozero_tau $circuit $gm2]}]
}

# Optimum split of the single stage (14)
proc gm_optimum::single_split {circuit vpass} {
    check_circuit $circuit
    positive vpass $vpass
    dict with circuit {}
    set gain [expr {sqrt($vpass / $vin * ($cp1 + $clatch))}]
    set cancel [expr {sqrt($time_constants * ($cp1 + $coc))}]
    set gm1 [expr {$gm_total * $gain / ($cancel + $gain)}]
    return [list $gm1 [expr {$gm_total - $gm1}] 0.0]
}

# Delay with the follower (16) for a given gain-stage factor
# The factor is Vpass/Vin for one gain stage and 2*sqrt(2*Vpass/Vin) for two (see two_stage_factor).
proc gm_optimum::buffered_delay {circuit factor gm1 gm3} {
    dict with circuit {}
    return [expr {$factor * $cp1 / $gm1 + $clatch / $gm3}]
}

# Response time with the follower (17, 26)
proc gm_optimum::buffered_response {circuit factor gm1 gm2 gm3} {
    set M [dict get $circuit time_constants]
    return [expr {[buffered_delay $circuit $factor $gm1 $gm3] + $M * [autozero_tau $circuit $gm2]}]
}

# Optimum split with the follower (21, 22, 23)
proc gm_optimum::buffered_split {circuit factor} {
    check_circuit $circuit
    positive factor $factor
    dict with circuit {}
    set ratio1 [expr {sqrt($factor * $cp1 / ($time_constants * ($cp1 + $coc)))}]
    set ratio3 [expr {sqrt($clatch / ($time_constants * ($cp1 + $coc)))}]
    set gm2 [expr {$gm_total / (1.0 + $ratio1 + $ratio3)}]
    return [list [expr {$ratio1 * $gm2}] $gm2 [expr {$ratio3 * $gm2}]]
}

# Gain-stage factor of the single stage with follower (16)
proc gm_optimum::follower_factor {circuit vpass} {
    return [expr {[positive vpass $vpass] / [dict get $circuit vin]}]
}

# Gain-stage factor of the two stages with follower (24, 25)
# Each stage has gm1/2 and the whole of Cp1, so (24) gives t = 2*sqrt(2*Vpass/Vin)*Cp1/gm1.
# The text's substitution of sqrt(2*Vpass/Vin) alone drops the factor 2 and cannot
# reproduce the 80 mV crossover of Fig. 6.
proc gm_optimum::two_stage_factor {circuit vpass} {
    return [expr {2.0 * sqrt(2.0 * [positive vpass $vpass] / [dict get $circuit vin])}]
}

# Optimum split of one configuration as {gm1 gm2 gm3}
proc gm_optimum::split {configuration circuit vpass} {
    switch -- $configuration {
        single {
            return [single_split $circuit $vpass]
        }
        follower {
            return [buffered_split $circuit [follower_factor [check_circuit $circuit] $vpass]]
        }
        two_stage {
            return [buffered_split $circuit [two_stage_factor [check_circuit $circuit] $vpass]]
        }
    }
    fail "unknown configuration '$configuration'"
}

# Response and delay of one configuration at its optimum split
# Returns a dict with gm1, gm2, gm3, delay (td) and response (tr).
proc gm_optimum::optimum {configuration circuit vpass} {
    lassign [split $configuration $circuit $vpass] gm1 gm2 gm3
    switch -- $configuration {
        single {
            set delay [single_delay $circuit $vpass $gm1]
            set response [single_response $circuit $vpass $gm1 $gm2]
        }
        default {
            set factor [${configuration}_factor $circuit $vpass]
            set delay [buffered_delay $circuit $factor $gm1 $gm3]
            set response [buffered_response $circuit $factor $gm1 $gm2 $gm3]
        }
    }
    return [dict create gm1 $gm1 gm2 $gm2 gm3 $gm3 delay $delay response $response]
}

# Fastest configuration at a pass voltage
proc gm_optimum::fastest {circuit vpass} {
    variable configurations
    set best ""
    foreach configuration $configurations {
        set response [dict get [optimum $configuration $circuit $vpass] response]
        if {$best eq "" || $response < $best_response} {
            set best $configuration
            set best_response $response
        }
    }
    return $best
}

# Pass voltage where two configurations are equally fast
# Scans from low to high in steps and bisects the first sign change.
proc gm_optimum::crossover {first second circuit {low 1e-4} {high 1.0} {steps 1000}} {
    check_circuit $circuit
    positive low $low
    positive high $high
    if {$high <= $low} {
        fail "crossover range $low to $high is empty"
    }
    set difference {{first second circuit vpass} {
        expr {[dict get [::gm_optimum::optimum $first $circuit $vpass] response]
              - [dict get [::gm_optimum::optimum $second $circuit $vpass] response]}
    }}

    # Find the first sign change
    set step [expr {($high - $low) / $steps}]
    set left $low
    set left_value [apply $difference $first $second $circuit $left]
    set right ""
    for {set index 1} {$index <= $steps} {incr index} {
        set point [expr {$low + $index * $step}]
        set value [apply $difference $first $second $circuit $point]
        if {$left_value == 0.0} {
            return $left
        }
        if {($left_value < 0) != ($value < 0)} {
            set right $point
            break
        }
        set left $point
        set left_value $value
    }
    if {$right eq ""} {
        fail "no crossover of $first and $second between $low and $high V"
    }

    # Bisect to 1 uV
    while {$right - $left > 1e-6} {
        set middle [expr {0.5 * ($left + $right)}]
        set value [apply $difference $first $second $circuit $middle]
        if {($value < 0) == ($left_value < 0)} {
            set left $middle
            set left_value $value
        } else {
            set right $middle
        }
    }
    return [expr {0.5 * ($left + $right)}]
}

# Both crossovers of Fig. 6 as {low high} in volts
proc gm_optimum::crossovers {circuit} {
    set low [crossover single follower $circuit]
    set high [crossover follower two_stage $circuit]
    return [list $low $high]
}

# Command line
proc gm_optimum::main {arguments} {
    set names {cp1 cp1 clatch clatch coc coc vin vin gm gm_total m time_constants}
    set circuit [dict create]
    set vpass ""
    foreach argument $arguments {
        if {![regexp {^([a-z0-9_]+)=(.*)$} $argument -> name text]} {
            fail "argument '$argument' is not name=value"
        }
        if {$name eq "vpass"} {
            set vpass [parse_value vpass $text]
        } elseif {[dict exists $names $name]} {
            dict set circuit [dict get $names $name] [parse_value $name $text]
        } else {
            fail "unknown argument '$name'"
        }
    }
    check_circuit $circuit

    # Print the response times against the pass voltage
    puts [format "%-10s %12s %12s %12s" "vpass_mV" "single_ns" "follower_ns" "two_stage_ns"]
    for {set millivolts 10} {$millivolts <= 150} {incr millivolts 10} {
        set row [format "%-10d" $millivolts]
        foreach configuration {single follower two_stage} {
            set response [dict get [optimum $configuration $circuit [expr {$millivolts * 1e-3}]] response]
            append row [format " %12.3f" [expr {$response * 1e9}]]
        }
        puts $row
    }

    # Print the crossovers
    lassign [crossovers $circuit] low high
    puts [format "crossover single/follower %.2f mV" [expr {$low * 1e3}]]
    puts [format "crossover follower/two_stage %.2f mV" [expr {$high * 1e3}]]

    # Print the split at the chosen pass voltage
    if {$vpass ne ""} {
        set best [fastest $circuit $vpass]
        puts [format "fastest at %.1f mV: %s" [expr {$vpass * 1e3}] $best]
        foreach configuration {single follower two_stage} {
            set result [optimum $configuration $circuit $vpass]
            puts [format "%-10s gm1 %.4f mS  gm2 %.4f mS  gm3 %.4f mS  td %.3f ns  tr %.3f ns" \
                      $configuration \
                      [expr {[dict get $result gm1] * 1e3}] [expr {[dict get $result gm2] * 1e3}] \
                      [expr {[dict get $result gm3] * 1e3}] [expr {[dict get $result delay] * 1e9}] \
                      [expr {[dict get $result response] * 1e9}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/gm_optimum.tcl cp1=200f clatch=300f coc=200f vin=10m gm=1m m=5 \[vpass=50m\]"
        exit 2
    }
    if {[catch {gm_optimum::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
