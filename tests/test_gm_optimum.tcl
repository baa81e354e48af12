# Amplifier sizing against Fig. 6 and hand-worked cases

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts gm_optimum.tcl]

# Fig. 6 of the reference paper
set paper {cp1 200e-15 clatch 300e-15 coc 200e-15 vin 10e-3 gm_total 1e-3 time_constants 5}

puts "the crossovers of Fig. 6"
lassign [gm_optimum::crossovers $paper] low high
check "single and follower cross at 44.4 mV" {[close_to $low 44.415e-3 0.05e-3]}
check "follower and two stages cross at 80 mV" {[close_to $high 80e-3 0.05e-3]}

puts "the crossovers do not depend on M or the total gm"
lassign [gm_optimum::crossovers [dict replace $paper time_constants 9 gm_total 3e-3]] low9 high9
check "same crossovers" {[close_to $low9 $low 1e-6] && [close_to $high9 $high 1e-6]}

puts "hand-worked delays"
check "single stage, 5 x 500 fF / 0.5 mS" \
    {[close_to [gm_optimum::single_delay $paper 50e-3 0.5e-3] 5e-9 1e-15]}
check "follower, 5 x 200 fF / 0.5 mS + 300 fF / 0.3 mS" \
    {[close_to [gm_optimum::buffered_delay $paper 5.0 0.5e-3 0.3e-3] 3e-9 1e-15]}
check "offset cancellation, 400 fF / 0.4 mS" \
    {[close_to [gm_optimum::autozero_tau $paper 0.4e-3] 1e-9 1e-15]}
check "single-stage pass voltage after 5 ns is 50 mV" \
    {[close_to [gm_optimum::single_pass $paper 0.5e-3 5e-9] 50e-3 1e-9]}
check "two-stage factor at 80 mV is 8" \
    {[close_to [gm_optimum::two_stage_factor $paper 80e-3] 8.0 1e-12]}

puts "hand-worked optimum of the single stage at 40 mV"
# Gain and cancellation terms are both 2 pF (4 x 500 fF and 5 x 400 fF), so the split is even.
set single [gm_optimum::optimum single $paper 40e-3]
check "gm1 is half of 1 mS" {[close_to [dict get $single gm1] 0.5e-3 1e-12]}
check "response is 8 ns" {[close_to [dict get $single response] 8e-9 1e-15]}

puts "the split follows the larger term in both orders"
set gain_heavy [gm_optimum::optimum single $paper 80e-3]
set cancel_heavy [gm_optimum::optimum single [dict replace $paper time_constants 10] 40e-3]
check "gain term larger, gm1 above gm2" {[dict get $gain_heavy gm1] > [dict get $gain_heavy gm2]}
check "cancellation term larger, gm2 above gm1" {[dict get $cancel_heavy gm2] > [dict get $cancel_heavy gm1]}
set latch_heavy [gm_optimum::optimum follower [dict replace $paper clatch 2e-12] 20e-3]
set latch_light [gm_optimum::optimum follower [dict replace $paper clatch 20e-15] 20e-3]
check "large latch, gm3 above gm1" {[dict get $latch_heavy gm3] > [dict get $latch_heavy gm1]}
check "small latch, gm1 above gm3" {[dict get $latch_light gm1] > [dict get $latch_light gm3]}
check "the split adds up to the total" {[close_to [expr {[dict get $latch_heavy gm1] + [dict get $latch_heavy gm2]
                                                       + [dict get $latch_heavy gm3]}] 1e-3 1e-12]}

puts "the split is a minimum"
set follower [gm_optimum::optimum follower $paper 50e-3]
dict with follower {}
set factor [gm_optimum::follower_factor $paper 50e-3]
set worse 1
foreach shift {-0.01 0.01} {
    set moved [gm_optimum::buffered_response $paper $factor [expr {$gm1 * (1 + $shift)}] \
                   [expr {$gm2 - $gm1 * $shift}] $gm3]
    if {!($moved > $response)} {
        set worse 0
    }
}
check "moving gm1 either way is slower" {$worse}

puts "the fastest configuration changes at the crossovers"
check "single stage at 30 mV" {[gm_optimum::fastest $paper 30e-3] eq "single"}
check "follower at 60 mV" {[gm_optimum::fastest $paper 60e-3] eq "follower"}
check "two stages at 120 mV" {[gm_optimum::fastest $paper 120e-3] eq "two_stage"}

puts "garbled inputs fail"
check_error "negative capacitance" {gm_optimum::optimum single [dict replace $paper cp1 -200e-15] 50e-3} \
    "*cp1 must be positive*"
check_error "zero pass voltage" {gm_optimum::optimum follower $paper 0} "*vpass must be positive*"
check_error "empty value" {gm_optimum::optimum single [dict replace $paper coc {}] 50e-3} "*coc must be a number*"
check_error "not a number" {gm_optimum::optimum single [dict replace $paper vin 10mV] 50e-3} "*vin must be a number*"
check_error "missing key" {gm_optimum::optimum single [dict remove $paper clatch] 50e-3} "*circuit has no clatch"
check_error "unknown key" {gm_optimum::optimum single [dict replace $paper cpl 1e-15] 50e-3} "*unknown circuit key*"
check_error "empty circuit" {gm_optimum::crossovers {}} "*circuit has no cp1"
check_error "unknown configuration" {gm_optimum::optimum three_stage $paper 50e-3} "*unknown configuration*"
check_error "no crossover in range" {gm_optimum::crossover single follower $paper 1e-3 10e-3} "*no crossover*"
check_error "bad suffix" {gm_optimum::parse_value cp1 200fF} "*cp1 must be a number*"
check "suffix scales" {[close_to [gm_optimum::parse_value cp1 200f] 200e-15 1e-27]}

puts "the command line rejects a garbled argument"
set script [file join $here .. scripts gm_optimum.tcl]
set command [list tclsh $script cp1=200f clatch=300f coc=200f vin=10m gm=1m m=5]
check "good arguments run" {![catch {exec {*}$command} output] && [string match "*crossover follower/two_stage 80.00 mV*" $output]}
check "empty value exits with an error" {[catch {exec {*}[lreplace $command 2 2 cp1=]}]}
check "negative capacitance exits with an error" {[catch {exec {*}[lreplace $command 3 3 clatch=-300f]}]}

finish
