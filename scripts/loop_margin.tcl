# Loop gain margins

namespace eval ::loop {}

# Read the rows that wrdata writes for one complex vector: frequency, real, imaginary
proc ::loop::read_gain {path} {
    if {![file exists $path]} {
        error "no loop gain file $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] != 3 || [lindex $names 0] ne "frequency"} {
        close $channel
        error "$path: header '$header' is not frequency, real and imaginary"
    }
    set rows {}
    set previous 0.0
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3} {
            close $channel
            error "$path: a row of [llength $fields] fields: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path: '$field' is not a number"
            }
        }
        if {[lindex $fields 0] <= $previous} {
            close $channel
            error "$path: frequency [lindex $fields 0] does not rise"
        }
        set previous [lindex $fields 0]
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$path: fewer than two points"
    }
    return $rows
}

# Unity-gain frequency and phase margin of a loop gain given as {frequency real imaginary} rows
# The loop gain is taken as positive for negative feedback, so its low-frequency phase must be
# near 0 deg. Anything else is an error, never a margin.
proc ::loop::margin {rows} {
    lassign [lindex $rows 0] lowFrequency real imaginary
    set lowGain [expr {hypot($real, $imaginary)}]
    set lowPhase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    if {$lowGain <= 1.0} {
        error [format "loop gain %.3g at %.3g Hz is not above 1" $lowGain $lowFrequency]
    }
    if {abs($lowPhase) >= 90.0} {
        error [format "loop gain has the wrong sign at %.3g Hz (phase %.1f deg)" $lowFrequency $lowPhase]
    }

    # Unwrap the phase from its low-frequency value
    set points {}
    set previous $lowPhase
    foreach row $rows {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        while {$phase - $previous > 180.0} {
            set phase [expr {$phase - 360.0}]
        }
        while {$previous - $phase > 180.0} {
            set phase [expr {$phase + 360.0}]
        }
        set previous $phase
        lappend points [list $frequency [expr {hypot($real, $imaginary)}] $phase]
    }

    # Interpolate the first fall through unity in log frequency and log gain
    foreach here [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $here f0 g0 p0
        lassign $next f1 g1 p1
        if {$g0 >= 1.0 && $g1 < 1.0} {
            if {$g1 <= 0.0} {
                error "loop gain is zero at $f1 Hz"
            }
            set fraction [expr {log($g0) / (log($g0) - log($g1))}]
            set unity [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            set margin [expr {180.0 + $phase}]
            if {$margin <= 0.0 || $margin >= 180.0} {
                error [format "phase margin %.1f deg at %.3g Hz is outside 0 to 180 deg" $margin $unity]
            }
            return [dict create unity_hz $unity margin_deg $margin low_gain $lowGain]
        }
    }
    error [format "loop gain never falls through 1 up to %.3g Hz" [lindex $points end 0]]
}

# Smallest margin of a dict of label and margin, as {label margin}
proc ::loop::worst {margins} {
    if {[dict size $margins] == 0} {
        error "no margins to compare"
    }
    set worstLabel {}
    set worstMargin {}
    dict for {label margin} $margins {
        if {![string is double -strict $margin]} {
            error "margin of $label is not a number: '$margin'"
        }
        if {$worstMargin eq {} || $margin < $worstMargin} {
            set worstLabel $label
            set worstMargin $margin
        }
    }
    return [list $worstLabel $worstMargin]
}
