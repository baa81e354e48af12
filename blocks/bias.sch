v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror with power-down and start-up boost} -260 -560 0 0 0.5 0.5 {}
T {Mirror units are nfet W 4 L 1 at 4.76 uA, so the 21 units of code 7 give 100 uA.
The sum flows in the VBP diode, and a copy of it sets the VBN diode at 25 uA a unit.
For about 3 ns after PD falls the boost devices pull the three lines towards their
operating levels. An overshoot is harmless because each line's own diode pulls it back.} -260 -500 0 0 0.25 0.25 {}

C {devices/iopin.sym} -260 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -260 -320 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -260 -290 0 0 {name=p4 lab=BIAS2}
C {devices/ipin.sym} -260 -260 0 0 {name=p5 lab=BIAS1}
C {devices/ipin.sym} -260 -230 0 0 {name=p6 lab=BIAS0}
C {devices/ipin.sym} -260 -200 0 0 {name=p7 lab=PD}
C {devices/opin.sym} -260 -170 0 0 {name=p8 lab=VBN}
C {devices/opin.sym} -260 -140 0 0 {name=p9 lab=VBP}
C {devices/opin.sym} -260 -110 0 0 {name=p10 lab=VBC}

C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MREF
W=16.8
L=1
nf=4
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
C {devices/lab_pin.sym} 120 -180 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l4 lab=VSS}
T {4.2 units at 20 uA} 150 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MBASE
W=56
L=1
nf=14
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l5 lab=NMIR}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l8 lab=VSS}
T {14 base units, 66.7 uA} 450 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MC0
W=4
L=1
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
C {devices/lab_pin.sym} 720 -180 0 1 {name=l9 lab=N0}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l12 lab=VSS}
T {one unit, BIAS0} 750 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MK0
W=1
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l13 lab=NMIR}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l14 lab=BIAS0}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l15 lab=N0}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l16 lab=VSS}
T {code switch} 750 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MC1
W=8
L=1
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
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l17 lab=N1}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l20 lab=VSS}
T {two units, BIAS1} 1050 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MK1
W=2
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l21 lab=NMIR}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l22 lab=BIAS1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l23 lab=N1}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l24 lab=VSS}
T {code switch} 1050 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MC2
W=16
L=1
nf=4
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
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l28 lab=VSS}
T {four units, BIAS2} 1350 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MK2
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
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l29 lab=NMIR}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l30 lab=BIAS2}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l31 lab=N2}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l32 lab=VSS}
T {code switch} 1350 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MSUM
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l34 lab=PDB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l35 lab=NMIR}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l36 lab=VSS}
T {opens the sum in power-down} 450 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MPD
W=40
L=0.5
nf=8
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
C {devices/lab_pin.sym} 120 120 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 80 150 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 120 180 0 1 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 120 150 0 1 {name=l40 lab=VDD}
T {VBP diode, 100 uA at code 7; preamp loads are 3/4 of it} 150 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MPN
W=40
L=0.5
nf=8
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
C {devices/lab_pin.sym} 420 120 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 150 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 420 180 0 1 {name=l43 lab=VBN}
C {devices/lab_pin.sym} 420 150 0 1 {name=l44 lab=VDD}
T {copies the sum into the VBN diode} 450 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDN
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l48 lab=VSS}
T {VBN diode, 100 uA, short and wide so that the gm1 tail
keeps its margin at ss, -40 C} 450 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=MPC
W=10
L=0.5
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
C {devices/lab_pin.sym} 720 120 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 680 150 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 720 180 0 1 {name=l51 lab=VBC}
C {devices/lab_pin.sym} 720 150 0 1 {name=l52 lab=VDD}
T {25 uA for the cascode bias} 750 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MCT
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l53 lab=VBC}
C {devices/lab_pin.sym} 680 400 0 0 {name=l54 lab=VBC}
C {devices/lab_pin.sym} 720 430 0 1 {name=l55 lab=NCS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l56 lab=VSS}
T {replica of the preamp cascode at its density} 750 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 650 0 0 {name=MCB
W=12
L=1
nf=3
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
C {devices/lab_pin.sym} 720 620 0 1 {name=l57 lab=NCS}
C {devices/lab_pin.sym} 680 650 0 0 {name=l58 lab=NCS}
C {devices/lab_pin.sym} 720 680 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 720 650 0 1 {name=l60 lab=VSS}
T {sets the cascode source near 0.6 V} 750 600 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MOFFP
W=1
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
C {devices/lab_pin.sym} 1020 120 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 980 150 0 0 {name=l62 lab=PDB}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l63 lab=VBP}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l64 lab=VDD}
T {VBP to VDD in power-down} 1050 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MOFFN
W=1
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
C {devices/lab_pin.sym} 1020 370 0 1 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 980 400 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l68 lab=VSS}
T {VBN to VSS in power-down} 1050 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MOFFC
W=1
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
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 lab=VBC}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 lab=PD}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 lab=VSS}
T {VBC to VSS in power-down} 1350 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -400 0 0 {name=MIP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l75 lab=PDB}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l76 lab=VDD}
T {PD inverter, hvt because it rests off with PDB low} 1650 -500 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MIN
W=0.5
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
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l77 lab=PDB}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l80 lab=VSS}
T {PD inverter} 1650 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MDP
W=1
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l82 lab=PDB}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l83 lab=PDD}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l84 lab=VDD}
T {sets PDD in power-down} 1950 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=MDL
W=0.42
L=2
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
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l85 lab=PDD}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l86 lab=PDB}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l88 lab=VSS}
T {long and narrow, discharges CDLY in about 3 ns} 1950 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -150 0 0 {name=CDLY model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -180 0 1 {name=l89 lab=PDD}
C {devices/lab_pin.sym} 2200 -120 0 1 {name=l90 lab=VSS}
T {delay capacitor} 2230 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MNP1
W=1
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
C {devices/lab_pin.sym} 1620 120 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l92 lab=PDB}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l93 lab=BSTB}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l94 lab=VDD}
T {boost NAND} 1650 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 150 0 0 {name=MNP2
W=1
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
C {devices/lab_pin.sym} 1920 120 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l96 lab=PDD}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l97 lab=BSTB}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l98 lab=VDD}
T {boost NAND} 1950 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNN1
W=1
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
C {devices/lab_pin.sym} 1620 370 0 1 {name=l99 lab=BSTB}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l100 lab=PDB}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l101 lab=NNAND}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l102 lab=VSS}
T {boost NAND} 1650 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=MNN2
W=1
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
C {devices/lab_pin.sym} 1620 620 0 1 {name=l103 lab=NNAND}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l104 lab=PDD}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l106 lab=VSS}
T {boost NAND} 1650 600 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 400 0 0 {name=MBIP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l108 lab=BSTB}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l109 lab=BST}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l110 lab=VDD}
T {boost inverter, hvt because it rests off with BST low} 1950 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 650 0 0 {name=MBIN
W=0.5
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
C {devices/lab_pin.sym} 1920 620 0 1 {name=l111 lab=BST}
C {devices/lab_pin.sym} 1880 650 0 0 {name=l112 lab=BSTB}
C {devices/lab_pin.sym} 1920 680 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l114 lab=VSS}
T {boost inverter} 1950 600 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MBP
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 2220 370 0 1 {name=l115 lab=VBP}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l116 lab=BST}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l118 lab=VSS}
T {pulls VBP down, about 1 mA} 2250 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 650 0 0 {name=MBN
W=3
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2180 650 0 0 {name=l120 lab=BSTB}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l121 lab=VBN}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l122 lab=VDD}
T {pulls VBN up, hvt because it rests off with VBN low} 2250 550 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2500 650 0 0 {name=MBC
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 2520 620 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2480 650 0 0 {name=l124 lab=BSTB}
C {devices/lab_pin.sym} 2520 680 0 1 {name=l125 lab=VBC}
C {devices/lab_pin.sym} 2520 650 0 1 {name=l126 lab=VDD}
T {pulls VBC up} 2550 600 0 0 0.2 0.2 {}

T {lines to the seven slices, estimated} 2500 -450 0 0 0.2 0.2 {}

C {devices/capa.sym} 2500 -350 0 0 {name=Cw1
value=30f
lvs_ignore=open}
C {devices/lab_pin.sym} 2500 -380 0 1 {name=l127 lab=VBN}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l128 lab=VSS}

C {devices/capa.sym} 2600 -350 0 0 {name=Cw2
value=30f
lvs_ignore=open}
C {devices/lab_pin.sym} 2600 -380 0 1 {name=l129 lab=VBP}
C {devices/lab_pin.sym} 2600 -320 0 1 {name=l130 lab=VSS}

C {devices/capa.sym} 2700 -350 0 0 {name=Cw3
value=30f
lvs_ignore=open}
C {devices/lab_pin.sym} 2700 -380 0 1 {name=l131 lab=VBC}
C {devices/lab_pin.sym} 2700 -320 0 1 {name=l132 lab=VSS}
