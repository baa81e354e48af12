# Preamplifier transconductance split

# Design values
# Cp1 and Coc are the preamplifier's gain-node and hold capacitances, CLatch the latch input
# with its wires, and gm_total the sum of gm1, gm2 and the follower's gm3 at code 7 (tt
# operating point). The reference paper leaves M open, so five time constants stand in.
set design {
    cp1            80e-15
    clatch         20e-15
    coc            72e-15
    vin            5e-3
    vpass          40e-3
    gm_total       2.1e-3
    time_constants 5
}

source [file join [pwd] scripts gm_optimum.tcl]

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# Reproduce the crossovers of Fig. 6
set paper {cp1 200e-15 clatch 300e-15 coc 200e-15 vin 10e-3 gm_total 1e-3 time_constants 5}
puts "# Fig. 6 values 200 fF, 300 fF, 200 fF, 10 mV, 1 mS"
lassign [gm_optimum::crossovers $paper] low high
figure crossover_low_mv [expr {$low * 1e3}]
figure crossover_high_mv [expr {$high * 1e3}]

# Split the design's transconductance
set vpass [dict get $design vpass]
set circuit [dict remove $design vpass]
set best [gm_optimum::fastest $circuit $vpass]
puts [format "# design at %.0f mV pass voltage, fastest configuration %s" [expr {$vpass * 1e3}] $best]
set result [gm_optimum::optimum follower $circuit $vpass]
puts "# design split for the single stage with follower"
figure design_gm1_ms [expr {[dict get $result gm1] * 1e3}]
figure design_gm2_ms [expr {[dict get $result gm2] * 1e3}]
figure design_gm3_ms [expr {[dict get $result gm3] * 1e3}]
figure design_delay_ns [expr {[dict get $result delay] * 1e9}]
figure design_response_ns [expr {[dict get $result response] * 1e9}]
lassign [gm_optimum::crossovers $circuit] low high
figure design_crossover_single_follower_mv [expr {$low * 1e3}]
figure design_crossover_follower_two_stage_mv [expr {$high * 1e3}]
