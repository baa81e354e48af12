# Slice and macro netlists with a supply a block

set here [file dirname [file normalize [info script]]]
source [file join $here testing.tcl]
source [file join $here .. scripts supply_split.tcl]

puts "flat devices go to the leaf of their nets"
check "phases prefix" {[supply_split::device_leaf {VDD xphases_ckp xphases_pullup15 VDD}] eq "phases"}
check "latch prefix beats a phase net" {[supply_split::device_leaf {xlatch_tail latb VDD VDD}] eq "latch"}
check "phase net" {[supply_split::device_leaf {smp xphases_smpx VDD VDD}] eq "phases"}
check "follower drives LINP" {[supply_split::device_leaf {VDD outp linp VSS}] eq "follower"}
check "latch input reads LINP with a latch net" {[supply_split::device_leaf {xlatch_tail linp xlatch_din VDD}] eq "latch"}
check "preamplifier output" {[supply_split::device_leaf {outn eqb outp VDD}] eq "preamp"}
check "a dummy on the supplies" {[supply_split::device_leaf {VDD VDD VDD VDD}] eq "preamp"}
check_error "a device of no leaf" {supply_split::device_leaf {VDD mystery VSS VSS}} "*no leaf*"

puts "the schematic slice"
set schematic {
    {.subckt slice VDD VSS VIN VREF CCLK PD VBN VBP VBC Q}
    {xphases VDD VSS CCLK PD SMP SMPB SHT SHTB AZ AZB EQ EQB LAT LATB ST STB phases}
    {xlatch VDD VSS LINP LINN LAT LATB ST STB Q latch}
    {.ends slice}
}
set split [supply_split::rewrite $schematic]
check "new ports" {[lindex $split 0] eq ".subckt slice_split VDD_phases VDD_preamp VDD_follower VDD_latch VSS VIN VREF CCLK PD VBN VBP VBC Q"}
check "phases on its supply" {[string match "xphases VDD_phases VSS *" [lindex $split 1]]}
check "latch on its supply" {[string match "xlatch VDD_latch VSS *" [lindex $split 2]]}

puts "the flat slice keeps capacitors and resistors"
set flat {
    {.subckt slice VDD VSS VIN VREF CCLK PD VBN VBP VBC Q}
    {X0 VDD xphases_ckp xphases_pullup15 VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15}
    {X1 xpreamp_cmx xpreamp_fn VSS sky130_fd_pr__res_high_po_0p69 l=14}
    {C0 outp VDD 1e-15}
    {.ends}
}
set split [supply_split::rewrite $flat]
check "device on the phases supply" {[lindex $split 1] eq "X0 VDD_phases xphases_ckp xphases_pullup15 VDD_phases sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15"}
check "resistor unchanged" {[lindex $split 2] eq [lindex $flat 2]}
check "capacitor unchanged" {[lindex $split 3] eq [lindex $flat 3]}
check_error "no slice" {supply_split::rewrite {{.subckt other A B} {.ends}}} "*no slice*"

puts "the macro"
set macro [supply_split::macro {
    {.subckt ravslice VDD VSS VIN VREFH}
    {xbias VDD VSS IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias}
    {xslice1 VDD VSS VIN TAP1 CCLK PD VBN VBP VBC THERM1 slice}
    {xctrl VDD VSS CLK PD ctrl}
    {.ends ravslice}
}]
check "macro ports" {[lindex $macro 0] eq ".subckt ravslice_split VDD_phases VDD_preamp VDD_follower VDD_latch VDD_bias VDD_ctrl VSS VIN VREFH"}
check "bias supply" {[lindex $macro 1] eq "xbias VDD_bias VSS IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias"}
check "slice supplies" {[lindex $macro 2] eq "xslice1 VDD_phases VDD_preamp VDD_follower VDD_latch VSS VIN TAP1 CCLK PD VBN VBP VBC THERM1 slice_split"}
check "control supply" {[lindex $macro 3] eq "xctrl VDD_ctrl VSS CLK PD ctrl"}
check_error "no macro" {supply_split::macro {{.subckt other A}}} "*no ravslice*"

finish
