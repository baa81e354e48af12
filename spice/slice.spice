* ravslice comparator slice

.subckt slice VDD VSS VIN VREF CCLK PD VBN VBP VBC Q

* local phase drivers
xphases VDD VSS CCLK PD SMP SMPB SHT SHTB AZ AZB EQ EQB LAT LATB ST STB phases

* preamplifier, follower and latch
xpreamp VDD VSS VIN VREF OUTP OUTN SMP SMPB SHT SHTB AZ AZB EQ EQB VBN VBP VBC preamp
xfollower VDD VSS OUTP OUTN LINP LINN VBN follower
xlatch VDD VSS LINP LINN LAT LATB ST STB Q latch

.ends slice
