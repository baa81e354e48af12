v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slice phase generator} -300 -820 0 0 0.5 0.5 {}
T {Written by scripts/schematics/phases.tcl. Change the script and rerun it.
SMP and SHT come from a NAND pair fed back from the complementary outputs, so each
switch pair is off before the other turns on. The switch clock rises late so that AZ opens
ahead of SHT, and LAT falls late so that ST closes first. LAT leads LATB by one gate, so the
latch output tail is on before its input stage starts. EQ and AZ are timed from LAT by
long-channel inverters. ST shares the gate that ends AZ, so it falls one gate after CCLK rises.} -300 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -370 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=CCLK}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=SMP}
C {devices/opin.sym} -300 -250 0 0 {name=p5 lab=SMPB}
C {devices/opin.sym} -300 -220 0 0 {name=p6 lab=SHT}
C {devices/opin.sym} -300 -190 0 0 {name=p7 lab=SHTB}
C {devices/opin.sym} -300 -160 0 0 {name=p8 lab=AZ}
C {devices/opin.sym} -300 -130 0 0 {name=p9 lab=AZB}
C {devices/opin.sym} -300 -100 0 0 {name=p10 lab=EQ}
C {devices/opin.sym} -300 -70 0 0 {name=p11 lab=EQB}
C {devices/opin.sym} -300 -40 0 0 {name=p12 lab=LAT}
C {devices/opin.sym} -300 -10 0 0 {name=p13 lab=LATB}
C {devices/opin.sym} -300 20 0 0 {name=p14 lab=ST}
C {devices/opin.sym} -300 50 0 0 {name=p15 lab=STB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1n
W=0.84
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CKN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CCLK}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {small load on the
shared CCLK line} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M1p
W=1.68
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=CKN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=CCLK}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {pairs with M1n} 380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M2n
W=0.84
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=CKP}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=CKN}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {drives four gates} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M2p
W=1.68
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=CKP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=CKN}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {pairs with M2n} 1020 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M3n
W=0.42
L=0.55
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=SKEWB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=CKP}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {long channel sets
the AZ to SHT gap} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M3p
W=0.84
L=0.55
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
C {devices/lab_pin.sym} 340 190 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 340 250 0 1 {name=l22 lab=SKEWB}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=CKP}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VDD}
T {pairs with M3n} 380 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M4n
W=0.42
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
C {devices/lab_pin.sym} 660 190 0 1 {name=l25 lab=SKEWED}
C {devices/lab_pin.sym} 660 250 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 lab=SKEWB}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VSS}
T {restores the edge} 700 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M4p
W=0.84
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
C {devices/lab_pin.sym} 980 190 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 980 250 0 1 {name=l30 lab=SKEWED}
C {devices/lab_pin.sym} 940 220 0 0 {name=l31 lab=SKEWB}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VDD}
T {pairs with M4n} 1020 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M5na
W=0.84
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
C {devices/lab_pin.sym} 1300 190 0 1 {name=l33 lab=CKDN}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l34 lab=STACK5}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l35 lab=CKP}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l36 lab=VSS}
T {falls late, rises at once} 1340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M5nb
W=0.84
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
C {devices/lab_pin.sym} 1620 190 0 1 {name=l37 lab=STACK5}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l39 lab=SKEWED}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l40 lab=VSS}
T {series pair of M5na} 1660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M5pa
W=0.84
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 20 470 0 1 {name=l42 lab=CKDN}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=CKP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {pull-up of M5na} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M5pb
W=0.84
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
C {devices/lab_pin.sym} 340 410 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 340 470 0 1 {name=l46 lab=CKDN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l47 lab=SKEWED}
C {devices/lab_pin.sym} 340 440 0 1 {name=l48 lab=VDD}
T {pull-up of M5nb} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M6n
W=0.84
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=CKD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 660 0 0 {name=l51 lab=CKDN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VSS}
T {true switch clock} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=M6p
W=1.68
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
C {devices/lab_pin.sym} 340 630 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 340 690 0 1 {name=l54 lab=CKD}
C {devices/lab_pin.sym} 300 660 0 0 {name=l55 lab=CKDN}
C {devices/lab_pin.sym} 340 660 0 1 {name=l56 lab=VDD}
T {pairs with M6n} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M7na
W=0.84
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l57 lab=SMPX}
C {devices/lab_pin.sym} 20 910 0 1 {name=l58 lab=STACK7}
C {devices/lab_pin.sym} -20 880 0 0 {name=l59 lab=CKD}
C {devices/lab_pin.sym} 20 880 0 1 {name=l60 lab=VSS}
T {drives the SMP buffer} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M7nb
W=0.84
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
C {devices/lab_pin.sym} 340 850 0 1 {name=l61 lab=STACK7}
C {devices/lab_pin.sym} 340 910 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 300 880 0 0 {name=l63 lab=SHTB}
C {devices/lab_pin.sym} 340 880 0 1 {name=l64 lab=VSS}
T {series pair of M7na} 380 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=M7pa
W=0.84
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
C {devices/lab_pin.sym} 660 850 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 660 910 0 1 {name=l66 lab=SMPX}
C {devices/lab_pin.sym} 620 880 0 0 {name=l67 lab=CKD}
C {devices/lab_pin.sym} 660 880 0 1 {name=l68 lab=VDD}
T {pull-up of M7na} 700 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=M7pb
W=0.84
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
C {devices/lab_pin.sym} 980 850 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 980 910 0 1 {name=l70 lab=SMPX}
C {devices/lab_pin.sym} 940 880 0 0 {name=l71 lab=SHTB}
C {devices/lab_pin.sym} 980 880 0 1 {name=l72 lab=VDD}
T {pull-up of M7nb} 1020 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=M8n
W=1.0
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
C {devices/lab_pin.sym} 1300 850 0 1 {name=l73 lab=SMP}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l75 lab=SMPX}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l76 lab=VSS}
T {drives the preamplifier
switches, about 15 fF} 1340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=M8p
W=2.0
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
C {devices/lab_pin.sym} 1620 850 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l78 lab=SMP}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l79 lab=SMPX}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l80 lab=VDD}
T {pairs with M8n} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M9n
W=1.0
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=SMPB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l83 lab=SMP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=VSS}
T {complement for the switch PMOS} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=M9p
W=2.0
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
C {devices/lab_pin.sym} 340 1070 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l86 lab=SMPB}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l87 lab=SMP}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l88 lab=VDD}
T {pairs with M9n} 380 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M10na
W=0.84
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
C {devices/lab_pin.sym} 660 1070 0 1 {name=l89 lab=SHTX}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l90 lab=STACK10}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l91 lab=CKDN}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l92 lab=VSS}
T {matches M7} 700 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=M10nb
W=0.84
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
C {devices/lab_pin.sym} 980 1070 0 1 {name=l93 lab=STACK10}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l95 lab=SMPB}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l96 lab=VSS}
T {series pair of M10na} 1020 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1100 0 0 {name=M10pa
W=0.84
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
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l98 lab=SHTX}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l99 lab=CKDN}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l100 lab=VDD}
T {pull-up of M10na} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=M10pb
W=0.84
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
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l102 lab=SHTX}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l103 lab=SMPB}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l104 lab=VDD}
T {pull-up of M10nb} 1660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M11n
W=1.0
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
C {devices/lab_pin.sym} 20 1290 0 1 {name=l105 lab=SHT}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l107 lab=SHTX}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l108 lab=VSS}
T {matches M8} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1320 0 0 {name=M11p
W=2.0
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
C {devices/lab_pin.sym} 340 1290 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l110 lab=SHT}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l111 lab=SHTX}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l112 lab=VDD}
T {pairs with M11n} 380 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M12n
W=1.0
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
C {devices/lab_pin.sym} 20 1510 0 1 {name=l113 lab=SHTB}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l115 lab=SHT}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l116 lab=VSS}
T {matches M9} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1540 0 0 {name=M12p
W=2.0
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
C {devices/lab_pin.sym} 340 1510 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l118 lab=SHTB}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l119 lab=SHT}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l120 lab=VDD}
T {pairs with M12n} 380 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M13n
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
C {devices/lab_pin.sym} 20 1730 0 1 {name=l121 lab=STROBEHOLDB}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l123 lab=CKP}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l124 lab=VSS}
T {long channel holds LAT
until ST has fallen} 60 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1760 0 0 {name=M13p
W=0.84
L=0.3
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
C {devices/lab_pin.sym} 340 1730 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l126 lab=STROBEHOLDB}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l127 lab=CKP}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l128 lab=VDD}
T {pairs with M13n} 380 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=M14n
W=0.42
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
C {devices/lab_pin.sym} 660 1730 0 1 {name=l129 lab=STROBEHOLD}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l131 lab=STROBEHOLDB}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l132 lab=VSS}
T {restores the edge} 700 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1760 0 0 {name=M14p
W=0.84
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
C {devices/lab_pin.sym} 980 1730 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l134 lab=STROBEHOLD}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l135 lab=STROBEHOLDB}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l136 lab=VDD}
T {pairs with M14n} 1020 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1760 0 0 {name=M15na
W=3.0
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
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l137 lab=LAT}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l138 lab=STACK15}
C {devices/lab_pin.sym} 1260 1760 0 0 {name=l139 lab=CKP}
C {devices/lab_pin.sym} 1300 1760 0 1 {name=l140 lab=VSS}
T {drives the latch output tail} 1340 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=M15nb
W=3.0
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
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l141 lab=STACK15}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l143 lab=STROBEHOLD}
C {devices/lab_pin.sym} 1620 1760 0 1 {name=l144 lab=VSS}
T {series pair of M15na} 1660 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M15pa
W=3.0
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
C {devices/lab_pin.sym} 20 1950 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l146 lab=LAT}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l147 lab=CKP}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l148 lab=VDD}
T {pull-up of M15na} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1980 0 0 {name=M15pb
W=3.0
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
C {devices/lab_pin.sym} 340 1950 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 340 2010 0 1 {name=l150 lab=LAT}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l151 lab=STROBEHOLD}
C {devices/lab_pin.sym} 340 1980 0 1 {name=l152 lab=VDD}
T {pull-up of M15nb} 380 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M16n
W=4.0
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
C {devices/lab_pin.sym} 20 2170 0 1 {name=l153 lab=LATB}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l155 lab=LAT}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l156 lab=VSS}
T {drives the 16 um latch input
tail and the reset devices} 60 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2200 0 0 {name=M16p
W=8.0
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
C {devices/lab_pin.sym} 340 2170 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l158 lab=LATB}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l159 lab=LAT}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l160 lab=VDD}
T {pairs with M16n} 380 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=M17n
W=0.42
L=0.8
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
C {devices/lab_pin.sym} 20 2390 0 1 {name=l161 lab=DECIDEDB}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l163 lab=LAT}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l164 lab=VSS}
T {waits for the latch decision} 60 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2420 0 0 {name=M17p
W=0.84
L=0.8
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
C {devices/lab_pin.sym} 340 2390 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 340 2450 0 1 {name=l166 lab=DECIDEDB}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l167 lab=LAT}
C {devices/lab_pin.sym} 340 2420 0 1 {name=l168 lab=VDD}
T {pairs with M17n} 380 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2420 0 0 {name=M18n
W=0.42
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
C {devices/lab_pin.sym} 660 2390 0 1 {name=l169 lab=DECIDED}
C {devices/lab_pin.sym} 660 2450 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 620 2420 0 0 {name=l171 lab=DECIDEDB}
C {devices/lab_pin.sym} 660 2420 0 1 {name=l172 lab=VSS}
T {restores the edge} 700 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2420 0 0 {name=M18p
W=0.84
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
C {devices/lab_pin.sym} 980 2390 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 980 2450 0 1 {name=l174 lab=DECIDED}
C {devices/lab_pin.sym} 940 2420 0 0 {name=l175 lab=DECIDEDB}
C {devices/lab_pin.sym} 980 2420 0 1 {name=l176 lab=VDD}
T {pairs with M18n} 1020 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2420 0 0 {name=M19n
W=0.42
L=0.45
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
C {devices/lab_pin.sym} 1300 2390 0 1 {name=l177 lab=EQUALB}
C {devices/lab_pin.sym} 1300 2450 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 1260 2420 0 0 {name=l179 lab=DECIDED}
C {devices/lab_pin.sym} 1300 2420 0 1 {name=l180 lab=VSS}
T {first half of the EQ width} 1340 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2420 0 0 {name=M19p
W=0.84
L=0.45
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
C {devices/lab_pin.sym} 1620 2390 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1620 2450 0 1 {name=l182 lab=EQUALB}
C {devices/lab_pin.sym} 1580 2420 0 0 {name=l183 lab=DECIDED}
C {devices/lab_pin.sym} 1620 2420 0 1 {name=l184 lab=VDD}
T {pairs with M19n} 1660 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=M20n
W=0.42
L=0.45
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
C {devices/lab_pin.sym} 20 2610 0 1 {name=l185 lab=EQUALED}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l187 lab=EQUALB}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l188 lab=VSS}
T {second half of the EQ width} 60 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2640 0 0 {name=M20p
W=0.84
L=0.45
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
C {devices/lab_pin.sym} 340 2610 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 340 2670 0 1 {name=l190 lab=EQUALED}
C {devices/lab_pin.sym} 300 2640 0 0 {name=l191 lab=EQUALB}
C {devices/lab_pin.sym} 340 2640 0 1 {name=l192 lab=VDD}
T {pairs with M20n} 380 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2640 0 0 {name=M21n
W=0.42
L=0.65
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
C {devices/lab_pin.sym} 660 2610 0 1 {name=l193 lab=OPENB}
C {devices/lab_pin.sym} 660 2670 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 620 2640 0 0 {name=l195 lab=EQUALED}
C {devices/lab_pin.sym} 660 2640 0 1 {name=l196 lab=VSS}
T {EQ to AZ non-overlap} 700 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2640 0 0 {name=M21p
W=0.84
L=0.65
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
C {devices/lab_pin.sym} 980 2610 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 980 2670 0 1 {name=l198 lab=OPENB}
C {devices/lab_pin.sym} 940 2640 0 0 {name=l199 lab=EQUALED}
C {devices/lab_pin.sym} 980 2640 0 1 {name=l200 lab=VDD}
T {pairs with M21n} 1020 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2640 0 0 {name=M22n
W=0.42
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
C {devices/lab_pin.sym} 1300 2610 0 1 {name=l201 lab=OPENED}
C {devices/lab_pin.sym} 1300 2670 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1260 2640 0 0 {name=l203 lab=OPENB}
C {devices/lab_pin.sym} 1300 2640 0 1 {name=l204 lab=VSS}
T {restores the edge} 1340 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2640 0 0 {name=M22p
W=0.84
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
C {devices/lab_pin.sym} 1620 2610 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l206 lab=OPENED}
C {devices/lab_pin.sym} 1580 2640 0 0 {name=l207 lab=OPENB}
C {devices/lab_pin.sym} 1620 2640 0 1 {name=l208 lab=VDD}
T {pairs with M22n} 1660 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=M23na
W=0.84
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
C {devices/lab_pin.sym} 20 2830 0 1 {name=l209 lab=EQX}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l211 lab=DECIDEDB}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l212 lab=VSS}
T {high between the two delays} 60 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2860 0 0 {name=M23nb
W=0.84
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
C {devices/lab_pin.sym} 340 2830 0 1 {name=l213 lab=EQX}
C {devices/lab_pin.sym} 340 2890 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 300 2860 0 0 {name=l215 lab=EQUALED}
C {devices/lab_pin.sym} 340 2860 0 1 {name=l216 lab=VSS}
T {pull-down of M23pb} 380 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2860 0 0 {name=M23pa
W=1.68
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
C {devices/lab_pin.sym} 660 2830 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 660 2890 0 1 {name=l218 lab=STACK23}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l219 lab=DECIDEDB}
C {devices/lab_pin.sym} 660 2860 0 1 {name=l220 lab=VDD}
T {series pair of M23pb} 700 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2860 0 0 {name=M23pb
W=1.68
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
C {devices/lab_pin.sym} 980 2830 0 1 {name=l221 lab=STACK23}
C {devices/lab_pin.sym} 980 2890 0 1 {name=l222 lab=EQX}
C {devices/lab_pin.sym} 940 2860 0 0 {name=l223 lab=EQUALED}
C {devices/lab_pin.sym} 980 2860 0 1 {name=l224 lab=VDD}
T {pull-up of M23nb} 1020 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2860 0 0 {name=M24n
W=1.0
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
C {devices/lab_pin.sym} 1300 2830 0 1 {name=l225 lab=EQB}
C {devices/lab_pin.sym} 1300 2890 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1260 2860 0 0 {name=l227 lab=EQX}
C {devices/lab_pin.sym} 1300 2860 0 1 {name=l228 lab=VSS}
T {drives the equalising
switches, about 15 fF} 1340 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2860 0 0 {name=M24p
W=2.0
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
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1620 2890 0 1 {name=l230 lab=EQB}
C {devices/lab_pin.sym} 1580 2860 0 0 {name=l231 lab=EQX}
C {devices/lab_pin.sym} 1620 2860 0 1 {name=l232 lab=VDD}
T {pairs with M24n} 1660 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=M25n
W=1.0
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
C {devices/lab_pin.sym} 20 3050 0 1 {name=l233 lab=EQ}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l235 lab=EQB}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l236 lab=VSS}
T {matches M24} 60 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 3080 0 0 {name=M25p
W=2.0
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
C {devices/lab_pin.sym} 340 3050 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 340 3110 0 1 {name=l238 lab=EQ}
C {devices/lab_pin.sym} 300 3080 0 0 {name=l239 lab=EQB}
C {devices/lab_pin.sym} 340 3080 0 1 {name=l240 lab=VDD}
T {pairs with M25n} 380 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=M26na
W=2.0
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
C {devices/lab_pin.sym} 20 3270 0 1 {name=l241 lab=AZX}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l242 lab=STACK26}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l243 lab=OPENED}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l244 lab=VSS}
T {drives the AZ and ST buffers} 60 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 3300 0 0 {name=M26nb
W=2.0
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
C {devices/lab_pin.sym} 340 3270 0 1 {name=l245 lab=STACK26}
C {devices/lab_pin.sym} 340 3330 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 300 3300 0 0 {name=l247 lab=CKN}
C {devices/lab_pin.sym} 340 3300 0 1 {name=l248 lab=VSS}
T {series pair of M26na} 380 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 3300 0 0 {name=M26pa
W=2.0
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
C {devices/lab_pin.sym} 660 3270 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 660 3330 0 1 {name=l250 lab=AZX}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l251 lab=OPENED}
C {devices/lab_pin.sym} 660 3300 0 1 {name=l252 lab=VDD}
T {pull-up of M26na} 700 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3300 0 0 {name=M26pb
W=2.0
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
C {devices/lab_pin.sym} 980 3270 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 980 3330 0 1 {name=l254 lab=AZX}
C {devices/lab_pin.sym} 940 3300 0 0 {name=l255 lab=CKN}
C {devices/lab_pin.sym} 980 3300 0 1 {name=l256 lab=VDD}
T {pull-up of M26nb} 1020 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3300 0 0 {name=M27n
W=1.0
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
C {devices/lab_pin.sym} 1300 3270 0 1 {name=l257 lab=AZ}
C {devices/lab_pin.sym} 1300 3330 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 1260 3300 0 0 {name=l259 lab=AZX}
C {devices/lab_pin.sym} 1300 3300 0 1 {name=l260 lab=VSS}
T {drives the auto-zero
switches, about 15 fF} 1340 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3300 0 0 {name=M27p
W=2.0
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
C {devices/lab_pin.sym} 1620 3270 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1620 3330 0 1 {name=l262 lab=AZ}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l263 lab=AZX}
C {devices/lab_pin.sym} 1620 3300 0 1 {name=l264 lab=VDD}
T {pairs with M27n} 1660 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=M28n
W=1.0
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
C {devices/lab_pin.sym} 20 3490 0 1 {name=l265 lab=AZB}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l267 lab=AZ}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l268 lab=VSS}
T {matches M27} 60 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 3520 0 0 {name=M28p
W=2.0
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
C {devices/lab_pin.sym} 340 3490 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 340 3550 0 1 {name=l270 lab=AZB}
C {devices/lab_pin.sym} 300 3520 0 0 {name=l271 lab=AZ}
C {devices/lab_pin.sym} 340 3520 0 1 {name=l272 lab=VDD}
T {pairs with M28n} 380 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3520 0 0 {name=M29n
W=0.84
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
C {devices/lab_pin.sym} 660 3490 0 1 {name=l273 lab=ST}
C {devices/lab_pin.sym} 660 3550 0 1 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l275 lab=AZX}
C {devices/lab_pin.sym} 660 3520 0 1 {name=l276 lab=VSS}
T {storage latch enable} 700 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3520 0 0 {name=M29p
W=1.68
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
C {devices/lab_pin.sym} 980 3490 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 980 3550 0 1 {name=l278 lab=ST}
C {devices/lab_pin.sym} 940 3520 0 0 {name=l279 lab=AZX}
C {devices/lab_pin.sym} 980 3520 0 1 {name=l280 lab=VDD}
T {pairs with M29n} 1020 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3520 0 0 {name=M30n
W=0.84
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
C {devices/lab_pin.sym} 1300 3490 0 1 {name=l281 lab=STB}
C {devices/lab_pin.sym} 1300 3550 0 1 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 1260 3520 0 0 {name=l283 lab=ST}
C {devices/lab_pin.sym} 1300 3520 0 1 {name=l284 lab=VSS}
T {complement enable} 1340 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3520 0 0 {name=M30p
W=1.68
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
C {devices/lab_pin.sym} 1620 3490 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 1620 3550 0 1 {name=l286 lab=STB}
C {devices/lab_pin.sym} 1580 3520 0 0 {name=l287 lab=ST}
C {devices/lab_pin.sym} 1620 3520 0 1 {name=l288 lab=VDD}
T {pairs with M30n} 1660 3420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3740 0 0 {name=Cw1
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 3710 0 1 {name=l289 lab=SMP}
C {devices/lab_pin.sym} 0 3770 0 1 {name=l290 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 40 3640 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 3740 0 0 {name=Cw2
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 3710 0 1 {name=l291 lab=SMPB}
C {devices/lab_pin.sym} 320 3770 0 1 {name=l292 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 360 3640 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 3740 0 0 {name=Cw3
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 3710 0 1 {name=l293 lab=SHT}
C {devices/lab_pin.sym} 640 3770 0 1 {name=l294 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 680 3640 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 3740 0 0 {name=Cw4
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 3710 0 1 {name=l295 lab=SHTB}
C {devices/lab_pin.sym} 960 3770 0 1 {name=l296 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 1000 3640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 3740 0 0 {name=Cw5
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 3710 0 1 {name=l297 lab=AZ}
C {devices/lab_pin.sym} 1280 3770 0 1 {name=l298 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 1320 3640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3740 0 0 {name=Cw6
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 3710 0 1 {name=l299 lab=AZB}
C {devices/lab_pin.sym} 1600 3770 0 1 {name=l300 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 1640 3640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3960 0 0 {name=Cw7
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 3930 0 1 {name=l301 lab=EQ}
C {devices/lab_pin.sym} 0 3990 0 1 {name=l302 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 40 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 3960 0 0 {name=Cw8
value=15f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 3930 0 1 {name=l303 lab=EQB}
C {devices/lab_pin.sym} 320 3990 0 1 {name=l304 lab=VSS}
T {preamplifier switch gates
and wire, estimated} 360 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 3960 0 0 {name=Cw9
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 3930 0 1 {name=l305 lab=LAT}
C {devices/lab_pin.sym} 640 3990 0 1 {name=l306 lab=VSS}
T {wire to the latch, estimated} 680 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 3960 0 0 {name=Cw10
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 3930 0 1 {name=l307 lab=LATB}
C {devices/lab_pin.sym} 960 3990 0 1 {name=l308 lab=VSS}
T {wire to the latch, estimated} 1000 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 3960 0 0 {name=Cw11
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 3930 0 1 {name=l309 lab=ST}
C {devices/lab_pin.sym} 1280 3990 0 1 {name=l310 lab=VSS}
T {wire to the latch, estimated} 1320 3860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3960 0 0 {name=Cw12
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 3930 0 1 {name=l311 lab=STB}
C {devices/lab_pin.sym} 1600 3990 0 1 {name=l312 lab=VSS}
T {wire to the latch, estimated} 1640 3860 0 0 0.2 0.2 {}
