# Overdrive scoring against known slice outputs

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts overdrive_score.tcl]

set vdd 1.8
set taps {3 4}
set thresholds {0.88 0.90}

# Ideal slice outputs for a list of samples
proc ideal_readings {samples} {
    set readings {}
    foreach sample $samples {
        set reading {}
        foreach threshold $::thresholds {
            lappend reading [expr {[lindex $sample 0] > $threshold ? 1.8 : 0.0}]
        }
        lappend readings $reading
    }
    return $readings
}

puts "pattern of two taps"
set samples [::overdrive::pattern $taps $thresholds 0.005]
check "eight samples" {[llength $samples] == 8}
check "tap 3 below after full scale high" {[lindex $samples 0 0] == 0.98 && [close_to [lindex $samples 1 0] 0.875 1e-9] && [lindex $samples 1 1] == 3}
check "tap 3 above after full scale low" {[lindex $samples 2 0] == 0.82 && [close_to [lindex $samples 3 0] 0.885 1e-9]}
check "full-scale samples have no focus" {[lindex $samples 0 1] eq {} && [lindex $samples 2 1] eq {}}

puts "ideal outputs score no errors"
set readings [ideal_readings $samples]
set result [::overdrive::score $samples $taps $thresholds $readings $vdd]
check "no errors" {[dict get $result errors] == 0 && [dict get $result errors_5mv] == 0}
check "every slice at every sample counted" {[dict get $result decisions] == 16}

puts "a wrong 5 mV decision counts in both figures"
set wrong [lreplace $readings 1 1 {1.8 0.0}]
set result [::overdrive::score $samples $taps $thresholds $wrong $vdd]
check "one error, one at 5 mV" {[dict get $result errors] == 1 && [dict get $result errors_5mv] == 1}

puts "a wrong decision of another slice counts in errors only"
set other [lreplace $readings 1 1 {0.0 1.8}]
set result [::overdrive::score $samples $taps $thresholds $other $vdd]
check "one error, none at 5 mV" {[dict get $result errors] == 1 && [dict get $result errors_5mv] == 0}

puts "the sign of a decision matters"
set swapped [lreplace $readings 3 3 {0.0 0.0}]
check "above read as below is wrong" {[dict get [::overdrive::score $samples $taps $thresholds $swapped $vdd] errors_5mv] == 1}

puts "an undecided output is an error"
set middle [lreplace $readings 5 5 {1.8 0.9}]
set result [::overdrive::score $samples $taps $thresholds $middle $vdd]
check "level between the rails" {[dict get $result errors] == 1 && [dict get $result errors_5mv] == 1}

puts "garbled input fails"
check_error "missing sample" {::overdrive::score $samples $taps $thresholds [lrange $readings 1 end] $vdd} "7 readings for 8 samples"
check_error "missing slice" {::overdrive::score $samples $taps $thresholds [lreplace $readings 2 2 {0.0}] $vdd} "1 slice outputs for 2 taps*"
check_error "non-number" {::overdrive::score $samples $taps $thresholds [lreplace $readings 2 2 {0.0 nan?}] $vdd} "tap 4 output*"
check_error "threshold count" {::overdrive::score $samples $taps {0.88} $readings $vdd} "1 thresholds for 2 taps"

finish
