# Wiring budgets of the drawn slice

# Usage: tclsh scripts/wire_report.tcl EXTRACTED
# Prints each budget of the slice's wiring with its figure from the extraction, and whether it
# is met. It judges nothing for sign-off; the figures go to the design notes.

source [file join [file dirname [info script]] wire_loads.tcl]

namespace eval wire_report {
    variable outputs {OUTP OUTN}
    variable pairs {{GP VREF 0.2} {OUTP OUTN 0.2} {HP HN 0.05}}
    variable switching {SMP SMPB SHT SHTB AZ AZB EQ EQB LAT LATB ST STB CCLK}
}

# Extracted name of a preamplifier net
proc wire_report::preamp_net {net} {
    if {$net in {OUTP OUTN VREF}} {
        return $net
    }
    return XPREAMP_$net
}

# Figures as a dict: output wire, their difference, the worst mismatch of a switching line onto
# each pair, and the phase wiring
proc wire_report::figures {extracted} {
    variable outputs
    variable pairs
    variable switching
    lassign [wire_loads::sum_capacitors $extracted] totals between
    set figures [dict create]
    foreach net $outputs {
        if {![dict exists $totals $net]} {
            wire_loads::fail "the extraction has no $net"
        }
        dict set figures wire_$net [expr {1e15 * [dict get $totals $net]}]
    }
    dict set figures output_difference [expr {abs([dict get $figures wire_OUTP] - [dict get $figures wire_OUTN])}]

    # Lines that switch: the phase outputs and every internal net of the phase generator
    set lines $switching
    dict for {net value} $totals {
        if {[string match XPHASES_* $net]} {
            lappend lines $net
        }
    }
    foreach pair $pairs {
        lassign $pair first second budget
        set a [preamp_net $first]
        set b [preamp_net $second]
        set worst 0.0
        set worstLine none
        foreach line $lines {
            set ca 0.0
            set cb 0.0
            if {[dict exists $between [lsort [list $line $a]]]} {
                set ca [dict get $between [lsort [list $line $a]]]
            }
            if {[dict exists $between [lsort [list $line $b]]]} {
                set cb [dict get $between [lsort [list $line $b]]]
            }
            set difference [expr {1e15 * abs($ca - $cb)}]
            if {$difference > $worst} {
                set worst $difference
                set worstLine $line
            }
        }
        dict set figures mismatch_${first}_$second [list $worst $worstLine $budget]
    }

    # Phase wiring: every net of the phase generator, its outputs and CCLK
    set phases 0.0
    dict for {net value} $totals {
        if {[string match XPHASES_* $net] || $net in $switching} {
            set phases [expr {$phases + $value}]
        }
    }
    dict set figures phase_wiring [expr {1e15 * $phases}]
    return $figures
}

proc wire_report::verdict {value budget} {
    return [expr {$value <= $budget ? "met" : "missed"}]
}

proc wire_report::print {extracted} {
    set figures [figures $extracted]
    foreach net {OUTP OUTN} {
        set value [dict get $figures wire_$net]
        puts [format "wire on %s: %.1f fF, budget 15 fF, %s" $net $value [verdict $value 15.0]]
    }
    set value [dict get $figures output_difference]
    puts [format "OUTP less OUTN: %.2f fF, budget 1 fF, %s" $value [verdict $value 1.0]]
    foreach key {mismatch_GP_VREF mismatch_OUTP_OUTN mismatch_HP_HN} {
        lassign [dict get $figures $key] value line budget
        lassign [split [string range $key 9 end] _] first second
        puts [format "switching coupling onto %s against %s: worst %.3f fF from %s, budget %.2f fF, %s" \
            $first $second $value [string tolower $line] $budget [verdict $value $budget]]
    }
    set value [dict get $figures phase_wiring]
    puts [format "phase wiring: %.0f fF, budget 400 fF, %s" $value [verdict $value 400.0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/wire_report.tcl EXTRACTED"
        exit 2
    }
    if {[catch {wire_report::print [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
