# Analog core under a bench clock: ladder, bias and slices

source [file join [file dirname [info script]] bench_common.tcl]
source [file join $root scripts threshold_search.tcl]
source [file join $root scripts overdrive_score.tcl]
source [file join $root scripts trim.tcl]

# Transient step of the analog core
# A 200 ps step caps the internal step at 200 ps. The latch and phase edges are left to the
# step control. One run of each bench at tt with a 20 ps step gave the same verdicts.
set coreStep 200p

# Input staircase that changes 1 ns or more after each CCLK fall, inside auto-zero: the
# bench clock reaches seven slices' CCLK through one clkbuf_16, up to 0.6 ns later at
# ss_hot, so the input changes 1.7 ns after the bench clock falls
proc input_points {values period warmup} {
    set firstEdge [expr {2.0 + $warmup * $period}]
    set points [list 0 [lindex $values 0]]
    for {set n 1} {$n < [llength $values]} {incr n} {
        set change [expr {$firstEdge + ($n - 0.5) * $period + 1.7}]
        lappend points [format %.4gn $change] [lindex $values [expr {$n - 1}]] [format %.4gn [expr {$change + 0.1}]] [lindex $values $n]
    }
    return $points
}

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

    set names {}
    for {set n 0} {$n < $sampleCount} {incr n} {
        lappend names "{s$n}"
    }
    set deck [concat $deck [reference_sources]]
    lappend deck \
        "vin IN 0 pwl([join [input_points $names $period $warmup] { }])" \
        "rin IN VIN 200" \
        "vpd PD 0 0" \
        "vbias2 BIAS2 0 {code2*vdd}" \
        "vbias1 BIAS1 0 {code1*vdd}" \
        "vbias0 BIAS0 0 {code0*vdd}" \
        "vclk CLKS 0 pulse(0 {vdd} 1.95n 100p 100p [format %.4gn [expr {0.5 * $period - 0.1}]] [format %.4gn $period])" \
        "rclk CLKS CLKIN 50" \
        "xclkbuf CLKIN VSS VSS VDD VDD CCLK sky130_fd_sc_hd__clkbuf_16" \
        "xladder VREFH VREFL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ladder" \
        "xbias VDD VSS IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias"
    foreach k $slices {
        lappend deck \
            "xslice$k VDD VSS VIN TAP$k CCLK PD VBN VBP VBC THERM$k slice" \
            "xload$k THERM$k VSS VSS VDD VDD LOAD$k sky130_fd_sc_hd__inv_1"
    }
    lappend deck ".end"
    return $deck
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
    ::spice::transient $session $::coreStep [format %.4gn $stop]
}

# Slice outputs in the high phase after each sample
proc read_outputs {session count taps period warmup} {
    set readings {}
    for {set n 0} {$n < $count} {incr n} {
        set at [format %.4gn [expr {[sample_edge [expr {$n + 1}] $period $warmup] + 0.25 * $period}]]
        set reading {}
        foreach k $taps {
            lappend reading [measure_at $session "v(THERM$k)" $at]
        }
        lappend readings $reading
    }
    return $readings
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

# Run the trials of several slices on one input, interleaved so that each sample follows
# another slice's, and return each slice's decisions in the order of its trials
proc run_interleaved {session trials slices period warmup} {
    set values {}
    set watch {}
    for {set i 0} {$i < [llength [lindex $trials 0]]} {incr i} {
        foreach k $slices values_k $trials {
            lappend values [lindex $values_k $i]
            lappend watch $k
        }
    }
    set decided [run_staircase $session $values $watch $period $warmup]
    return [lmap k $slices {
        set list_k {}
        foreach decision $decided w $watch {
            if {$w == $k} {
                lappend list_k $decision
            }
        }
        set list_k
    }]
}

# Trim walk: one slice at its own tap per circuit, all in one session
# Each circuit keeps no internal deck once the next is loaded, so the runner sets the code
# and the input with alter, not alterparam. The transient starts from the operating point
# at each code, so two warm-up cycles are enough.
namespace eval ::core {
    variable trimWarmup 2
    variable trimTaps {1 2 3 4 5 6 7}
}

proc trim_session {dir period} {
    set session {}
    foreach k $::core::trimTaps {
        set deckPath [file join $dir trim_tap$k.sp]
        write_deck $deckPath [core_deck "ravslice trim tap $k" [list $k] 4 $period $::core::trimWarmup 7]
        if {$session eq {}} {
            set session [::spice::start $deckPath [file join $dir trim.log]]
        } else {
            ::spice::send $session "source $deckPath"
        }
        ::spice::send $session "save v(therm$k)"
    }
    return $session
}

# Pattern runner for the trim: 1 when every sample is decided right
proc trim_runner {session period code} {
    set vdd [setting SIGNOFF_VDD]
    set errors 0
    foreach k $::core::trimTaps {
        ::spice::select $session "ravslice trim tap $k"
        foreach bit {2 1 0} {
            ::spice::send $session "alter vbias$bit [expr {(($code >> $bit) & 1) * $vdd}]"
        }
        set samples [::overdrive::pattern [list $k] [list [ideal_tap $k]] 0.005]
        set values {}
        foreach sample $samples {
            lappend values [lindex $sample 0]
        }
        set points {}
        foreach {time volts} [input_points $values $period $::core::trimWarmup] {
            lappend points [format %.6g [::spice::seconds $time]] $volts
        }
        ::spice::send $session "alter @vin\[pwl\] = \[ [join $points { }] \]"
        set stop [expr {[sample_edge [llength $values] $period $::core::trimWarmup] + 0.5 * $period}]
        ::spice::transient $session $::coreStep [format %.4gn $stop]
        set readings [read_outputs $session [llength $values] [list $k] $period $::core::trimWarmup]
        set result [::overdrive::score $samples [list $k] [list [ideal_tap $k]] $readings $vdd]
        foreach line [dict get $result report] {
            puts "# trim code $code: $line"
        }
        incr errors [dict get $result errors]
        ::spice::send $session "destroy all"

        # Stop at the first slice that fails, because the code has failed
        if {$errors} {
            break
        }
    }
    return [expr {$errors == 0}]
}

# Run the walk and print its outcome; returns the code to use
proc run_trim {dir period} {
    set start [clock milliseconds]
    set session [trim_session $dir $period]
    set result [::trim::walk [list trim_runner $session $period]]
    ::spice::stop $session
    puts [format "trim_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts "trim_code = [dict get $result code]"
    return [dict get $result code]
}
