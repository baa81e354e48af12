* ravslice flash quantizer macro

.subckt ravslice VDD VSS VIN VREFH VREFL IREF CLK PD BIAS2 BIAS1 BIAS0 CODE2 CODE1 CODE0 VALID

* reference ladder and bias
xladder VREFH VREFL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ladder
xbias VDD VSS IREF BIAS2 BIAS1 BIAS0 PD VBN VBP VBC bias

* seven slices, one per tap
xslice1 VDD VSS VIN TAP1 CCLK PD VBN VBP VBC THERM1 slice
xslice2 VDD VSS VIN TAP2 CCLK PD VBN VBP VBC THERM2 slice
xslice3 VDD VSS VIN TAP3 CCLK PD VBN VBP VBC THERM3 slice
xslice4 VDD VSS VIN TAP4 CCLK PD VBN VBP VBC THERM4 slice
xslice5 VDD VSS VIN TAP5 CCLK PD VBN VBP VBC THERM5 slice
xslice6 VDD VSS VIN TAP6 CCLK PD VBN VBP VBC THERM6 slice
xslice7 VDD VSS VIN TAP7 CCLK PD VBN VBP VBC THERM7 slice

* conversion control, synthesised onto kit cells
xctrl VDD VSS CLK PD THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 CCLK CODE2 CODE1 CODE0 VALID ctrl

.ends ravslice
