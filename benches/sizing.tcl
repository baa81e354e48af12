# Preamplifier transconductance split

source [file join [pwd] scripts gm_optimum.tcl]
source [file join [pwd] scripts slice_design.tcl]

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# Reproduce the crossovers of Fig. 6
set paper {cp1 200e-15 clatch 300e-15 coc 200e-15 vin 10e-3 gm_total 1e-3 time_constants 5}
puts "# Fig. 6 values 200 fF, 300 fF, 200 fF, 10 mV, 1 mS"
lassign [gm_optimum::crossovers $paper] low high
figure crossover_low_mv [expr {$low * 1e3}]
figure crossover_high_mv [expr {$high * 1e3}]

# Split the slice's transconductance at the drawn capacitances
set values $::slice_design::values
set vpass [dict get $values vpass]
set circuit [slice_design::circuit $values]
set best [gm_optimum::fastest $circuit $vpass]
puts [format "# drawn slice: Cp1 %.0f fF, CLatch %.0f fF, Coc %.0f fF, %.2f mS in all, M %.2f from a %.2f ns auto-zero" \
    [expr {[dict get $values cp1] * 1e15}] [expr {[dict get $values clatch] * 1e15}] \
    [expr {[dict get $values coc] * 1e15}] [expr {[dict get $values gm_total] * 1e3}] \
    [dict get $circuit time_constants] [expr {[dict get $values autozero_min] * 1e9}]]
puts [format "# fastest configuration at %.0f mV pass voltage: %s; the follower stays, because the latch needs its level" \
    [expr {$vpass * 1e3}] $best]
set result [gm_optimum::optimum follower $circuit $vpass]
figure design_gm1_ms [expr {[dict get $result gm1] * 1e3}]
figure design_gm2_ms [expr {[dict get $result gm2] * 1e3}]
figure design_gm3_ms [expr {[dict get $result gm3] * 1e3}]
figure design_time_constants [dict get $circuit time_constants]
figure design_delay_ns [expr {[dict get $result delay] * 1e9}]
figure design_response_ns [expr {[dict get $result response] * 1e9}]

# Predict the gain at the strobe at tt, code 7 and at ss_hot, code 1
set scale [dict get $values gm_scale_min]
set gainTypical [slice_design::strobe_gain [dict get $result gm1] [dict get $result gm3] \
    [dict get $values cp1] [dict get $values clatch] [dict get $values amplify_tt] [dict get $values follower_gain]]
set gainSlow [slice_design::strobe_gain [expr {$scale * [dict get $result gm1]}] [expr {$scale * [dict get $result gm3]}] \
    [dict get $values cp1] [dict get $values clatch] [dict get $values amplify_ss_hot] [dict get $values follower_gain]]
figure predicted_gain_tt_code7 $gainTypical
figure predicted_gain_ss_hot_code1 $gainSlow
