# Worst level pick against known levels

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts levels_worst.tcl]

puts "known errors in mV"
set result [::levels::worst {1 2} {0.8431 0.8575} {0.84 0.86}]
check "errors of both taps" {[close_to [lindex [dict get $result errors] 0] 3.1 1e-9] && [close_to [lindex [dict get $result errors] 1] -2.5 1e-9]}
check "worst is tap 1 at 3.1 mV" {[dict get $result tap] == 1 && [close_to [dict get $result worst_mv] 3.1 1e-9]}

puts "the larger error wins in either order"
set result [::levels::worst {1 2} {0.8410 0.8540} {0.84 0.86}]
check "negative error taken by magnitude" {[dict get $result tap] == 2 && [close_to [dict get $result worst_mv] 6.0 1e-9] && [close_to [dict get $result signed_mv] -6.0 1e-9]}
set result [::levels::worst {2 1} {0.8540 0.8410} {0.86 0.84}]
check "same pick reversed" {[dict get $result tap] == 2 && [close_to [dict get $result worst_mv] 6.0 1e-9]}

puts "a missing level fails"
check_error "empty level" {::levels::worst {1 2} {0.8431 {}} {0.84 0.86}} "tap 2 has no level*"
check_error "one level short" {::levels::worst {1 2} {0.8431} {0.84 0.86}} "1 levels and 2 taps for 2 slices"
check_error "no taps" {::levels::worst {} {} {}} "no levels to judge"

puts "a garbled level fails"
check_error "not a number" {::levels::worst {1} {0.84x} {0.84}} "tap 1 has no level*"

finish
