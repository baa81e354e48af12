v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset-cancelled preamplifier} -300 -820 0 0 0.5 0.5 {}
T {Written by scripts/schematics/preamp.tcl. Change the script and rerun it.
gm1 drives the outputs through the cascode. gm2 has its drains on the outputs and its gates on the
hold capacitors, so it is a diode load while it auto-zeroes and cancels the stored offset while
gm1 amplifies. gm1 + drains to OUTN, so OUTP rises when VIN is above VREF. The common-mode loop
senses the mean of the outputs through two follower legs and equal poly resistors, and sets the
gm2 tail. MC1 and MC2 clamp the differential output, each gated by the opposite leg.} -300 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -370 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -300 -250 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 -220 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -300 -190 0 0 {name=p7 lab=SMP}
C {devices/ipin.sym} -300 -160 0 0 {name=p8 lab=SMPB}
C {devices/ipin.sym} -300 -130 0 0 {name=p9 lab=SHT}
C {devices/ipin.sym} -300 -100 0 0 {name=p10 lab=SHTB}
C {devices/ipin.sym} -300 -70 0 0 {name=p11 lab=AZ}
C {devices/ipin.sym} -300 -40 0 0 {name=p12 lab=AZB}
C {devices/ipin.sym} -300 -10 0 0 {name=p13 lab=EQ}
C {devices/ipin.sym} -300 20 0 0 {name=p14 lab=EQB}
C {devices/ipin.sym} -300 50 0 0 {name=p15 lab=VBN}
C {devices/ipin.sym} -300 80 0 0 {name=p16 lab=VBP}
C {devices/ipin.sym} -300 110 0 0 {name=p17 lab=VBC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS1
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=GP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=SMP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt, because standard-threshold gates
stop conducting mid-supply at ss_cold;
2.9 kohm worst over 0.82 to 0.98 V there} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MS2
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=GP}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=SMPB}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {lvt at L 0.35, the kit's shortest;
W 6 brings its charge near MS1's} 380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=MS3
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 lab=GP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=SHT}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {matches MS1} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MS4
W=6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=GP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=SHTB}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {matches MS2} 1020 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M1
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=XN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=TAIL1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=GP}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {gm1 about 0.95 mS at 50 uA,
about 30 fF of gate} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 220 0 0 {name=M2
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 190 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} 340 250 0 1 {name=l22 lab=TAIL1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VSS}
T {matches M1} 380 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M3
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 190 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 660 250 0 1 {name=l26 lab=XN}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 lab=VBC}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VSS}
T {cascode, holds the gm1 drains
near 0.6 V} 700 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=M4
W=6
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 190 0 1 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 980 250 0 1 {name=l30 lab=XP}
C {devices/lab_pin.sym} 940 220 0 0 {name=l31 lab=VBC}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VSS}
T {matches M3} 1020 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MT1
W=32
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l33 lab=TAIL1}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l35 lab=VBN}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l36 lab=VSS}
T {1:1 with the VBN diode, 100 uA at
code 7; short and wide for its
40 mV of headroom at ss_cold} 1340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP1
W=45
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l38 lab=OUTP}
C {devices/lab_pin.sym} -20 440 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l40 lab=VDD}
T {9/8 of the VBP diode, 112 uA,
half of both tails} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=MP2
W=45
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 410 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 340 470 0 1 {name=l42 lab=OUTN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l43 lab=VBP}
C {devices/lab_pin.sym} 340 440 0 1 {name=l44 lab=VDD}
T {matches MP1} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 440 0 0 {name=M5
W=12
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 410 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 660 470 0 1 {name=l46 lab=TAIL2}
C {devices/lab_pin.sym} 620 440 0 0 {name=l47 lab=HP}
C {devices/lab_pin.sym} 660 440 0 1 {name=l48 lab=VSS}
T {gm2 of the split at 65 uA} 700 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 440 0 0 {name=M6
W=12
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 410 0 1 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} 980 470 0 1 {name=l50 lab=TAIL2}
C {devices/lab_pin.sym} 940 440 0 0 {name=l51 lab=HN}
C {devices/lab_pin.sym} 980 440 0 1 {name=l52 lab=VSS}
T {matches M5} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 440 0 0 {name=MT2
W=42
L=0.25
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l53 lab=TAIL2}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l55 lab=CMX}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l56 lab=VSS}
T {gm2 tail, 10.5 times MCD, 130 uA;
L 0.25 keeps its gate off CMX, whose
pole sets the CMFB margin} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CHP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 1 {name=l57 lab=HP}
C {devices/lab_pin.sym} 0 690 0 1 {name=l58 lab=VSS}
T {Coc, about 80 fF} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 660 0 0 {name=CHN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=l59 lab=HN}
C {devices/lab_pin.sym} 320 690 0 1 {name=l60 lab=VSS}
T {matches CHP} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=MA1
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 630 0 1 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 660 690 0 1 {name=l62 lab=HP}
C {devices/lab_pin.sym} 620 660 0 0 {name=l63 lab=AZB}
C {devices/lab_pin.sym} 660 660 0 1 {name=l64 lab=VDD}
T {passes the output level, 1.0 to 1.4 V
over the corners; 8 kohm at ss_cold, and
W 6 left the memory as it was and cost
4 % of the gain} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MA2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 630 0 1 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 980 690 0 1 {name=l66 lab=HP}
C {devices/lab_pin.sym} 940 660 0 0 {name=l67 lab=AZ}
C {devices/lab_pin.sym} 980 660 0 1 {name=l68 lab=VSS}
T {half width, offsets the charge of MA1} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 660 0 0 {name=MA3
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l70 lab=HN}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l71 lab=AZB}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l72 lab=VDD}
T {matches MA1} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MA4
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l74 lab=HN}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l75 lab=AZ}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l76 lab=VSS}
T {matches MA2} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=ME1
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 1 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 20 910 0 1 {name=l78 lab=OUTN}
C {devices/lab_pin.sym} -20 880 0 0 {name=l79 lab=EQB}
C {devices/lab_pin.sym} 20 880 0 1 {name=l80 lab=VDD}
T {equalises the outputs after the strobe;
W 18 leaves a 0.8 V swing 5 mV from a
mid-scale cycle after 0.58 ns at ss_cold,
where W 6 left 19 mV} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=ME2
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 850 0 1 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 340 910 0 1 {name=l82 lab=OUTN}
C {devices/lab_pin.sym} 300 880 0 0 {name=l83 lab=EQ}
C {devices/lab_pin.sym} 340 880 0 1 {name=l84 lab=VSS}
T {NMOS half of the equaliser, on only
where the output level is low (ff_hot)} 380 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MF1
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l86 lab=FP}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l87 lab=OUTP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l88 lab=VSS}
T {sense follower, own leg so that
the loop sees the mean; wide for a low VGS} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=MFS1
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l89 lab=FP}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l91 lab=VBN}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l92 lab=VSS}
T {leg sink, 19 uA, keeps the leg on
over the clamped swing} 380 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1100 0 0 {name=MF2
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l94 lab=FN}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l96 lab=VSS}
T {matches MF1} 700 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=MFS2
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l97 lab=FN}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l99 lab=VBN}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l100 lab=VSS}
T {matches MFS1} 1020 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1100 0 0 {name=RCP
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l101 lab=FP}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l102 lab=CMX}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l103 lab=VSS}
T {averaging resistor, about 7 kohm;
its 6 uA lifts the output level} 1320 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=RCN
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l104 lab=FN}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l105 lab=CMX}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l106 lab=VSS}
T {matches RCP} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CFP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l107 lab=FP}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l108 lab=CMX}
T {bypasses RCP, cancels the pole
of the sense node} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1320 0 0 {name=CFN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l109 lab=FN}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l110 lab=CMX}
T {matches CFP} 360 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=MCD
W=4
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l111 lab=CMX}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l113 lab=CMX}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l114 lab=VSS}
T {CMFB diode, wide for a low VGS so that
the output level is 1.37 V at ss_cold} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MC1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l115 lab=OUTP}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l116 lab=OUTN}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l117 lab=FN}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l118 lab=VDD}
T {clamp, turns on once OUTP leads OUTN
by its threshold less the leg's VGS: 0.46 V
at ss_hot, 0.78 V at ss_cold; W 4 keeps
the gain at ss_hot} 60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1760 0 0 {name=MC2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1730 0 1 {name=l119 lab=OUTN}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l120 lab=OUTP}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l121 lab=FP}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l122 lab=VDD}
T {matches MC1} 380 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=Cw1
value=44.9f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l123 lab=CMX}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l124 lab=VSS}
T {wire, extracted} 40 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1980 0 0 {name=Cw2
value=19.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l125 lab=FN}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l126 lab=VSS}
T {wire, extracted} 360 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1980 0 0 {name=Cw3
value=18.8f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 1950 0 1 {name=l127 lab=FP}
C {devices/lab_pin.sym} 640 2010 0 1 {name=l128 lab=VSS}
T {wire, extracted} 680 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1980 0 0 {name=Cw4
value=12.2f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 1950 0 1 {name=l129 lab=GP}
C {devices/lab_pin.sym} 960 2010 0 1 {name=l130 lab=VSS}
T {wire, extracted} 1000 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1980 0 0 {name=Cw5
value=14.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l131 lab=HN}
C {devices/lab_pin.sym} 1280 2010 0 1 {name=l132 lab=VSS}
T {wire, extracted} 1320 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1980 0 0 {name=Cw6
value=14.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1950 0 1 {name=l133 lab=HP}
C {devices/lab_pin.sym} 1600 2010 0 1 {name=l134 lab=VSS}
T {wire, extracted} 1640 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2200 0 0 {name=Cw7
value=16.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l135 lab=OUTN}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l136 lab=VSS}
T {wire, extracted} 40 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 2200 0 0 {name=Cw8
value=16.2f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l137 lab=OUTP}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l138 lab=VSS}
T {wire, extracted} 360 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 2200 0 0 {name=Cw9
value=19.0f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 2170 0 1 {name=l139 lab=TAIL1}
C {devices/lab_pin.sym} 640 2230 0 1 {name=l140 lab=VSS}
T {wire, extracted} 680 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2200 0 0 {name=Cw10
value=16.9f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 2170 0 1 {name=l141 lab=TAIL2}
C {devices/lab_pin.sym} 960 2230 0 1 {name=l142 lab=VSS}
T {wire, extracted} 1000 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 2200 0 0 {name=Cw11
value=11.4f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l143 lab=VBC}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l144 lab=VSS}
T {wire, extracted} 1320 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2200 0 0 {name=Cw12
value=43.0f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2170 0 1 {name=l145 lab=VBN}
C {devices/lab_pin.sym} 1600 2230 0 1 {name=l146 lab=VSS}
T {wire, extracted} 1640 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2420 0 0 {name=Cw13
value=23.4f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 2390 0 1 {name=l147 lab=VBP}
C {devices/lab_pin.sym} 0 2450 0 1 {name=l148 lab=VSS}
T {wire, extracted} 40 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 2420 0 0 {name=Cw14
value=11.5f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 2390 0 1 {name=l149 lab=VIN}
C {devices/lab_pin.sym} 320 2450 0 1 {name=l150 lab=VSS}
T {wire, extracted} 360 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 2420 0 0 {name=Cw15
value=12.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 2390 0 1 {name=l151 lab=VREF}
C {devices/lab_pin.sym} 640 2450 0 1 {name=l152 lab=VSS}
T {wire, extracted} 680 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2420 0 0 {name=Cw16
value=13.9f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 2390 0 1 {name=l153 lab=XN}
C {devices/lab_pin.sym} 960 2450 0 1 {name=l154 lab=VSS}
T {wire, extracted} 1000 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 2420 0 0 {name=Cw17
value=13.5f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l155 lab=XP}
C {devices/lab_pin.sym} 1280 2450 0 1 {name=l156 lab=VSS}
T {wire, extracted} 1320 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2420 0 0 {name=Cw18
value=3.7f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2390 0 1 {name=l157 lab=OUTP}
C {devices/lab_pin.sym} 1600 2450 0 1 {name=l158 lab=OUTN}
T {coupling, extracted} 1640 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2640 0 0 {name=Cw19
value=0.1f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l159 lab=HP}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l160 lab=HN}
T {coupling, extracted} 40 2540 0 0 0.2 0.2 {}
