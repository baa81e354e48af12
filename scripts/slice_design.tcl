# Slice design values for the transconductance split

# Capacitances are those of the drawn slice: device and wire on one preamplifier output (Cp1),
# on one hold node with gm2's gate (Coc) and on one latch input with the follower's source
# (CLatch), each the effective differential capacitance that the gm_split bench measures at
# 100 MHz on the slice schematic, whose wire loads are the extraction's. gm_total is the sum of
# the built gm1, gm2 and gm3 at tt and code 7. The auto-zero phase is the shortest over the
# corners (ss_hot) and the amplify phases those at tt and ss_hot, from the window bench.
# gm_scale_min is gm at ss_hot and code 1 over gm at tt and code 7, and follower_gain the
# follower's small-signal gain at tt, both from the gm_split bench.
namespace eval slice_design {
    variable values {
        cp1            90e-15
        clatch         41e-15
        coc            141e-15
        vin            5e-3
        vpass          40e-3
        gm_total       2.135e-3
        autozero_min   1.72e-9
        gm_scale_min   0.69
        amplify_tt     2.18e-9
        amplify_ss_hot 2.10e-9
        follower_gain  0.88
    }
}

# Circuit dict for gm_optimum, with M taken from the shortest auto-zero phase
# M is the number of the split's own time constants (Cp1 + Coc)/gm2 that fit in that phase, with
# gm2 scaled to that corner and the lowest code, so it is found with the split: start from the
# reference paper's 5 and iterate to a fixed point.
proc slice_design::circuit {values} {
    set circuit [dict create]
    foreach key {cp1 clatch coc vin gm_total} {
        dict set circuit $key [dict get $values $key]
    }
    set time_constants 5.0
    for {set round 0} {$round < 50} {incr round} {
        dict set circuit time_constants $time_constants
        lassign [gm_optimum::split follower $circuit [dict get $values vpass]] gm1 gm2 gm3
        set next [expr {[dict get $values autozero_min] * $gm2 * [dict get $values gm_scale_min] \
            / ([dict get $values cp1] + [dict get $values coc])}]
        if {abs($next - $time_constants) < 1e-6} {
            return $circuit
        }
        set time_constants $next
    }
    error "slice_design: M did not settle (last $time_constants)"
}

# Gain at the strobe: gm1 integrates onto Cp1 for the amplify phase less the follower's lag
proc slice_design::strobe_gain {gm1 gm3 cp1 clatch amplify follower_gain} {
    set integrate [expr {$amplify - $clatch / $gm3}]
    if {$integrate <= 0} {
        error "slice_design: the follower's lag exceeds the amplify phase"
    }
    return [expr {$gm1 * $integrate / $cp1 * $follower_gain}]
}

# Largest relative difference, in percent, of built transconductances from the split's
proc slice_design::worst_difference {built split} {
    if {[llength $built] != [llength $split] || [llength $built] == 0} {
        error "slice_design: [llength $built] built values for [llength $split] split values"
    }
    set worst 0.0
    foreach value $built reference $split {
        if {![string is double -strict $value] || ![string is double -strict $reference] || !($reference > 0)} {
            error "slice_design: cannot compare '$value' with '$reference'"
        }
        set worst [expr {max($worst, abs(100.0 * ($value - $reference) / $reference))}]
    }
    return $worst
}

# Residual in percent and gain at the strobe from three thresholds in volts
# plain has no injection, gate has gateOffset in series with gm1's reference gate, latch has
# latchOffset in series with the latch's INP, which lowers the threshold by latchOffset / gain.
proc slice_design::injection {plain gate latch gateOffset latchOffset} {
    foreach value [list $plain $gate $latch $gateOffset $latchOffset] {
        if {![string is double -strict $value]} {
            error "slice_design: threshold '$value' is not a number"
        }
    }
    set shift [expr {$plain - $latch}]
    if {$shift <= 0} {
        error [format "slice_design: the latch offset moved the threshold by %.3f mV, the wrong way" [expr {1000.0 * $shift}]]
    }
    return [dict create residual_pct [expr {100.0 * ($gate - $plain) / $gateOffset}] gain [expr {$latchOffset / $shift}]]
}
