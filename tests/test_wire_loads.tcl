# Wire loads from an extracted slice

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts wire_loads.tcl]

set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_wire_loads_[pid]]
file mkdir $dir
set slice [file join $here .. spice slice.spice]

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

puts "sums with a known answer"
set extracted [file join $dir slice.spice]
write_file $extracted {* test extraction
.subckt slice VDD VSS VIN VREF CCLK PD VBN VBP VBC Q
X0 VDD VBP outp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
C0 outp VSS 10e-15
C1 outn VSS 12e-15
C2 outn outp 3e-15
C3 xpreamp_hp xpreamp_hn 0.5e-15
C4 xpreamp_hp VSS 4e-15
C5 xlatch_decn Q 1e-15
C6 linp VDD 2e-15
C8 linn VSS 2e-15
C7 smp VSS 5e-15
.ends}
lassign [wire_loads::loads $extracted $slice] loads couplings
check "OUTP to ground is 10 fF" {[dict get $loads preamp OUTP] == 10.0}
check "OUTN to ground is 12 fF" {[dict get $loads preamp OUTN] == 12.0}
check "the output coupling is kept apart" {[lsearch -exact [dict get $couplings preamp] {OUTP OUTN 3.0}] >= 0}
check "the hold coupling is kept apart" {[lsearch -exact [dict get $couplings preamp] {HP HN 0.5}] >= 0}
check "HP to ground is 4 fF" {[dict get $loads preamp HP] == 4.0}
check "a coupling between two leaves counts on both" \
    {[dict get $loads latch DECN] == 1.0 && [dict get $loads latch Q] == 1.0}
check "LINP belongs to the follower's OUTP" {[dict get $loads follower OUTP] == 2.0}
check "SMP belongs to the phases" {[dict get $loads phases SMP] == 5.0}

puts "the output's order does not matter"
write_file $extracted {* test extraction
C2 outp outn 3e-15
C0 outp VSS 10e-15
C1 outn VSS 12e-15
C3 xpreamp_hn xpreamp_hp 0.5e-15
C4 linp linn 1e-15
}
lassign [wire_loads::loads $extracted $slice] loads couplings
check "same coupling with the nets swapped" {[lsearch -exact [dict get $couplings preamp] {OUTP OUTN 3.0}] >= 0}
check "the follower pair too" {[lsearch -exact [dict get $couplings follower] {OUTP OUTN 1.0}] >= 0}

puts "a kept net that the extraction lacks fails"
write_file $extracted {C0 outp VSS 1e-15
C1 outn VSS 1e-15}
check_error "no hold nodes" {wire_loads::loads $extracted $slice} "*no extracted net*"

puts "bad input fails"
write_file $extracted {C0 outp VSS ten}
check_error "garbled value" {wire_loads::loads $extracted $slice} "*is not*"
write_file $extracted {X0 a b c d model}
check_error "no capacitor" {wire_loads::loads $extracted $slice} "*no capacitor*"
write_file $extracted {C0 outp mystery 1e-15
C1 outn VSS 1e-15}
check_error "a net of no leaf" {wire_loads::loads $extracted $slice} "*belongs to no leaf*"
check_error "missing file" {wire_loads::loads [file join $dir missing.spice] $slice} "*cannot read*"

file delete -force $dir
finish
