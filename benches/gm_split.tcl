# Built transconductance split against the sizing script

source [file join [pwd] scripts bench_common.tcl]
source [file join $root scripts preamp_deck.tcl]
source [file join $root scripts gm_optimum.tcl]
source [file join $root scripts slice_design.tcl]

set dir [setting SIGNOFF_DIR]
set netlist [setting SIGNOFF_NETLIST]
set header [setting SIGNOFF_HEADER]
set tap 0.90
set frequency 100e6

# Take the top code unless a run asks for another
set ::preampCode [setting RAVSLICE_BIAS_CODE 7]
if {![string is integer -strict $::preampCode] || $::preampCode < 0 || $::preampCode > 7} {
    error "gm_split: bias code $::preampCode is not 0 to 7"
}

set preamp [joined [subckt_text [leaf_netlist preamp] preamp]]

# Find the auto-zeroed hold levels
set measures [list "op"]
foreach node {hp hn} {
    lappend measures "let v_$node = v(xpreamp.$node)" "echo \"v_$node = \$&v_$node\""
}
set deck [file join $dir gm_split_az.sp]
loop_deck $deck "ravslice preamplifier in auto-zero" $preamp preamp 0 $measures
set az [run_deck $deck]

# Hold the gm2 gates at those levels through 1 Gohm, open at AC, for the amplify phase
set holds [list "rholdp HP HPSET 1e9" "vholdp HPSET VSS dc [need $az v_hp $deck]" \
    "rholdn HN HNSET 1e9" "vholdn HNSET VSS dc [need $az v_hn $deck]"]

# Transconductances at the amplify operating point
set probes {
    gm1 @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
    gm2 @m.xpreamp.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]
    gm3 @m.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
    gmb3 @m.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
    gds3 @m.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
    id1 @m.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    id2 @m.xpreamp.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
    id3 @m.xfollower.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
}
# Effective capacitance of a node pair from a differential test current
# A unit current from one node into the other sees twice the single-ended impedance, so the
# single-ended capacitance is Im(2 / v) / w. The test source of the hold pair sits inside the
# preamplifier copy.
set results {}
foreach {label plus minus} {cp1 OUTP OUTN coc xpreamp.HP xpreamp.HN} {
    set inner $holds
    set extra {}
    if {$label eq "coc"} {
        lappend inner "itest HN HP dc 0 ac 1"
    } else {
        lappend extra "itest $minus $plus dc 0 ac 1"
    }
    set copy [variant $preamp preamp_amp $inner]
    set run [list "op" "let v_linp = v(linp)" {echo "v_linp = $&v_linp"}]
    foreach {name expression} $probes {
        lappend run "let $name = $expression" "echo \"$name = \$&$name\""
    }
    lappend run "ac lin 1 $frequency $frequency" \
        "let c_$label = imag(2 / (v([string tolower $plus]) - v([string tolower $minus]))) / (2 * pi * $frequency)" \
        "echo \"c_$label = \$&c_$label\""
    set deck [file join $dir gm_split_$label.sp]
    loop_deck $deck "ravslice preamplifier in amplify, $label" $copy preamp_amp 1 $run $extra
    set values [run_deck $deck]
    dict set results $label [need $values c_$label $deck]
    foreach name [concat v_linp [dict keys $probes]] {
        dict set results $name [need $values $name $deck]
    }
}

# Latch load of one follower: a second latch with the follower's sinks and wires, driven at the
# follower's output level by a differential test voltage
# The follower's own output impedance turns inductive from the preamplifier's high source
# impedance, so its node cannot be measured with the follower in place.
set follower [joined [subckt_text [leaf_netlist follower] follower]]
set sinks [lsearch -all -inline -not -regexp $follower {^[xX][mM][12]\s}]
set sinks [lreplace $sinks 0 0 [regsub -nocase {^\.subckt\s+follower} [lindex $sinks 0] ".subckt follower_load"]]
set level [dict get $results v_linp]
set extra [concat $sinks [list \
    "xfollowerload VDD 0 OUTP OUTN LTP LTN VBN follower_load" \
    "xlatchload VDD 0 LTP LTN LAT LATB ST STB QLOAD latch" "cqload QLOAD 0 5f" \
    "vtestp LTP 0 dc $level ac 0.5" "vtestn LTN 0 dc $level ac -0.5"]]
set run [list "ac lin 1 $frequency $frequency" \
    "let c_clatch = imag(-i(vtestp) / 0.5) / (2 * pi * $frequency)" {echo "c_clatch = $&c_clatch"}]
set deck [file join $dir gm_split_clatch.sp]
loop_deck $deck "ravslice latch load of the follower" [variant $preamp preamp_amp $holds] preamp_amp 1 $run $extra
dict set results clatch [need [run_deck $deck] c_clatch $deck]

# Check that the circuit amplifies at all
foreach name {gm1 gm2 gm3} {
    if {!([dict get $results $name] > 1e-6)} {
        error "gm_split: $name is [dict get $results $name] S, the preamplifier is not biased"
    }
}
foreach name {cp1 coc clatch} {
    if {!([dict get $results $name] > 1e-15)} {
        error "gm_split: $name is [dict get $results $name] F, not a capacitance"
    }
}

# Split the built total with the script at the design capacitances
set design $::slice_design::values
set built_total [expr {[dict get $results gm1] + [dict get $results gm2] + [dict get $results gm3]}]
dict set design gm_total $built_total
set circuit [slice_design::circuit $design]
lassign [gm_optimum::split follower $circuit [dict get $design vpass]] split1 split2 split3

# Report the capacitances beside the design values
puts [format "# bias code %d, measured at %.0f MHz, %.2f V tap, amplify phase: Cp1 %.1f fF, Coc %.1f fF, CLatch %.1f fF" \
    $::preampCode [expr {$frequency / 1e6}] $tap [expr {[dict get $results cp1] * 1e15}] \
    [expr {[dict get $results coc] * 1e15}] [expr {[dict get $results clatch] * 1e15}]]
puts [format "# design values: Cp1 %.1f fF, Coc %.1f fF, CLatch %.1f fF, M %.2f from a %.2f ns auto-zero" \
    [expr {[dict get $design cp1] * 1e15}] [expr {[dict get $design coc] * 1e15}] \
    [expr {[dict get $design clatch] * 1e15}] [dict get $circuit time_constants] \
    [expr {[dict get $design autozero_min] * 1e9}]]
puts [format "# currents: gm1 %.1f uA, gm2 %.1f uA, follower %.1f uA a side" \
    [expr {[dict get $results id1] * 1e6}] [expr {[dict get $results id2] * 1e6}] \
    [expr {[dict get $results id3] * 1e6}]]

# Compare the built split with the script's
set built [list [dict get $results gm1] [dict get $results gm2] [dict get $results gm3]]
set split [list $split1 $split2 $split3]
foreach name {gm1 gm2 gm3} value $built reference $split {
    puts [format "# %s built %.3f mS, script %.3f mS, %+.1f %%" $name [expr {$value * 1e3}] \
        [expr {$reference * 1e3}] [expr {100.0 * ($value - $reference) / $reference}]]
}
set worst [slice_design::worst_difference $built $split]

# Predict the gain at the strobe from the built circuit
set follower_gain [expr {[dict get $results gm3] / ([dict get $results gm3] + [dict get $results gmb3] + [dict get $results gds3])}]
set gain [slice_design::strobe_gain [dict get $results gm1] [dict get $results gm3] \
    [dict get $results cp1] [dict get $results clatch] [dict get $design amplify_tt] $follower_gain]
puts [format "# follower gain %.3f, predicted gain at the strobe %.2f for a %.2f ns amplify phase" \
    $follower_gain $gain [expr {[dict get $design amplify_tt] * 1e9}]]

puts [format "cp1_ff = %.2f" [expr {[dict get $results cp1] * 1e15}]]
puts [format "coc_ff = %.2f" [expr {[dict get $results coc] * 1e15}]]
puts [format "clatch_ff = %.2f" [expr {[dict get $results clatch] * 1e15}]]
puts [format "predicted_gain = %.2f" $gain]
puts [format "worst_pct = %.1f" $worst]
