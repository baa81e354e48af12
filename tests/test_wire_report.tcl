# Wiring budgets from an extracted slice

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts wire_report.tcl]

set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_wire_report_[pid]]
file mkdir $dir
set extracted [file join $dir slice.spice]

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

puts "figures with known answers"
write_file $extracted {C0 outp VSS 10e-15
C1 outn VSS 12e-15
C2 outn outp 2e-15
C3 xpreamp_gp sht 0.5e-15
C4 VREF sht 0.2e-15
C5 xpreamp_hp az 0.10e-15
C6 xpreamp_hn az 0.04e-15
C7 outp xphases_eqx 0.3e-15
C8 smp VSS 100e-15
C9 xphases_ckd VSS 50e-15}
set figures [wire_report::figures $extracted]
check "OUTP carries 12.3 fF with its couplings" {[close_to [dict get $figures wire_OUTP] 12.3 1e-9]}
check "OUTN carries 14 fF" {[close_to [dict get $figures wire_OUTN] 14.0 1e-9]}
check "the outputs differ by 1.7 fF" {[close_to [dict get $figures output_difference] 1.7 1e-9]}
check "SHT puts 0.3 fF more on GP than on VREF" {[close_to [lindex [dict get $figures mismatch_GP_VREF] 0] 0.3 1e-9]}
check "and is named" {[lindex [dict get $figures mismatch_GP_VREF] 1] eq "SHT"}
check "an internal phase net counts onto the outputs" {[lindex [dict get $figures mismatch_OUTP_OUTN] 1] eq "XPHASES_EQX"}
check "AZ puts 0.06 fF more on HP" {[close_to [lindex [dict get $figures mismatch_HP_HN] 0] 0.06 1e-9]}
check "phase wiring sums the phase nets" {[close_to [dict get $figures phase_wiring] 151.14 1e-6]}

puts "the worst mismatch in both orders"
write_file $extracted {C0 outp VSS 10e-15
C1 outn VSS 10e-15
C2 xpreamp_hn az 0.5e-15
C3 xpreamp_hp eq 0.2e-15}
check "larger first" {[lindex [dict get [wire_report::figures $extracted] mismatch_HP_HN] 1] eq "AZ"}
write_file $extracted {C0 outp VSS 10e-15
C1 outn VSS 10e-15
C3 xpreamp_hp eq 0.2e-15
C2 xpreamp_hn az 0.5e-15}
check "larger second" {[lindex [dict get [wire_report::figures $extracted] mismatch_HP_HN] 1] eq "AZ"}

puts "bad input fails"
write_file $extracted {C0 outn VSS 10e-15}
check_error "no OUTP" {wire_report::figures $extracted} "*no OUTP*"
write_file $extracted {C0 outp VSS ten}
check_error "garbled value" {wire_report::figures $extracted} "*is not*"
check_error "missing file" {wire_report::figures [file join $dir missing.spice]} "*cannot read*"

file delete -force $dir
finish
