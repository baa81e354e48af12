# Design values, split comparison and injected-offset figures

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts gm_optimum.tcl]
source [file join $here .. scripts slice_design.tcl]

puts "M settles where the split's time constants fill the auto-zero phase"
set values $::slice_design::values
set circuit [slice_design::circuit $values]
lassign [gm_optimum::split follower $circuit [dict get $values vpass]] gm1 gm2 gm3
set tau [expr {([dict get $values cp1] + [dict get $values coc]) / ($gm2 * [dict get $values gm_scale_min])}]
check "M times tau is the shortest auto-zero" \
    {[close_to [expr {[dict get $circuit time_constants] * $tau}] [dict get $values autozero_min] 1e-14]}
set longer [slice_design::circuit [dict replace $values autozero_min [expr {2 * [dict get $values autozero_min]}]]]
check "a longer auto-zero gives a larger M" {[dict get $longer time_constants] > [dict get $circuit time_constants]}

puts "hand-worked gain at the strobe"
# 1 mS for 2 ns less 20 fF / 0.2 mS is 1.9 ns, onto 100 fF, times 0.8
check "gain 15.2" {[close_to [slice_design::strobe_gain 1e-3 0.2e-3 100e-15 20e-15 2e-9 0.8] 15.2 1e-9]}
check_error "a lag longer than the phase fails" {slice_design::strobe_gain 1e-3 0.01e-3 100e-15 30e-15 2e-9 0.8} "*lag*"

puts "worst difference in both orders"
check "larger second" {[close_to [slice_design::worst_difference {1.1 1.0 0.5} {1.0 1.0 1.0}] 50.0 1e-9]}
check "larger first" {[close_to [slice_design::worst_difference {0.5 1.0 1.1} {1.0 1.0 1.0}] 50.0 1e-9]}
check "a factor of 2 is 100 %" {[close_to [slice_design::worst_difference {2.0} {1.0}] 100.0 1e-9]}
check_error "garbled value fails" {slice_design::worst_difference {1.0 x} {1.0 1.0}} "*cannot compare*"
check_error "missing value fails" {slice_design::worst_difference {1.0} {1.0 1.0}} "*built values*"

puts "injected offsets with known answers"
# 10 mV on the gate moves the threshold by 1 mV; 20 mV at the latch moves it down by 2 mV
set result [slice_design::injection 0.900 0.901 0.898 0.010 0.020]
check "residual 10 %" {[close_to [dict get $result residual_pct] 10.0 1e-6]}
check "gain 10" {[close_to [dict get $result gain] 10.0 1e-6]}
check_error "a latch shift of the wrong sign fails" {slice_design::injection 0.900 0.901 0.902 0.010 0.020} "*wrong way*"
check_error "a garbled threshold fails" {slice_design::injection 0.900 none 0.898 0.010 0.020} "*not a number*"

finish
