# Analog core under a bench clock: ladder, bias and slices

source [file join [file dirname [info script]] bench_common.tcl]
source [file join $root scripts threshold_search.tcl]

# Analog core deck; the input is a staircase of parameters s0, s1, ...
proc core_deck {title slices sampleCount period warmup code} {
    set vdd [setting SIGNOFF_VDD]
    set deck [deck_head $title 0]
    lappend deck ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for {set n 0} {$n < $sampleCount} {incr n} {
        lappend deck ".param s$n=0.9"
    }
    foreach bit {2 1 0} {
        lappend deck ".param code$bit=[expr {($code >> $bit) & 1}]"
    }

    # Input changes 1 ns after each falling clock edge
    set firstEdge [expr {2.0 + $warmup * $period}]
    set points [list 0 {{s0}}]
    for {set n 1} {$n < $sampleCount} {incr n} {
        set change [expr {$firstEdge + ($n - 0.5) * $period + 1.0}]
        lappend points [format %.4gn $change] "{s[expr {$n - 1}]}" [format %.4gn [expr {$change + 0.1}]] "{s$n}"
    }
    set deck [concat $deck [reference_sources]]
    lappend deck \
        "vin IN 0 pwl([join $points { }])" \
        "rin IN VIN 200" \
        "vpd PD 0 0" \
        "vbias2 BIAS2 0 {code2*vdd}" \
        "vbias1 BIAS1 0 {code1*vdd}" \
        "vbias0 BIAS0 0 {code0*vdd}" \
        "vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p [format %.4gn [expr {0.5 * $period - 0.1}]] [format %.4gn $period])" \
        "rclk CLKS CLKIN 50" \
        "xclkbuf CLKIN VSS VSS VDD VDD CCLK sky130_fd_sc_hd__buf_4" \
        "xladder VREFH VREFL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ladder" \
        "xbias VDD VSS IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias"
    foreach k $slices {
        lappend deck \
            "xslice$k VDD VSS VIN TAP$k CCLK VBN VBP VBC THERM$k slice" \
            "xload$k THERM$k VSS VSS VDD VDD LOAD$k sky130_fd_sc_hd__inv_1"
    }
    lappend deck ".end"
    return $deck
}

proc write_deck {path deck} {
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Clock edge of a sample's amplify phase
proc sample_edge {n period warmup} {
    return [expr {2.0 + ($warmup + $n) * $period}]
}

# Voltage of a node at one time; a failed measure must not leave an old value
proc measure_at {session node at} {
    set lines [::spice::send $session "meas tran probe_value find $node at=$at"]
    foreach line $lines {
        if {[regexp {^probe_value\s*=\s*(\S+)} [string trim $line] -> volts]} {
            return [::spice::seconds $volts]
        }
    }
    error "no value of $node at $at"
}

# Set the staircase and simulate it to half a period after its last sample
proc run_pattern {session values period warmup} {
    set n 0
    foreach value $values {
        ::spice::send $session "alterparam s$n=$value"
        incr n
    }
    ::spice::send $session reset
    set stop [expr {[sample_edge [llength $values] $period $warmup] + 0.5 * $period}]
    ::spice::transient $session 20p [format %.4gn $stop]
}

# Run one staircase and read each slice's decision in the next high phase
proc run_staircase {session values watch period warmup} {
    run_pattern $session $values $period $warmup
    set decisions {}
    set n 0
    set vdd [setting SIGNOFF_VDD]
    foreach k $watch {
        set at [format %.4gn [expr {[sample_edge [expr {$n + 1}] $period $warmup] + 0.25 * $period}]]
        set volts [measure_at $session "v(THERM$k)" $at]
        if {$volts > 0.8 * $vdd} {
            lappend decisions 1
        } elseif {$volts < 0.2 * $vdd} {
            lappend decisions 0
        } else {
            error "slice $k undecided at $at: $volts V"
        }
        incr n
    }
    return $decisions
}
