v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator latch} -300 -820 0 0 0.5 0.5 {}
T {Written by scripts/schematics/latch.tcl. Change the script and rerun it.
Double-tail latch with a PMOS input stage, because the follower outputs sit at 0.52 to 0.85 V
and a StrongARM stack runs out of headroom at ss, -40 C and 1.7 V. The input stage integrates
onto DIN and DIP, which release the output pair. DECN falls when INP is above INN. Both
decision nodes rest high while LAT is low, so ST must fall before LAT does. The storage
latch feedback closes only while ST is low, so a new decision never fights it.
LAT leads LATB, so the output tail is on before the input stage starts.} -300 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -370 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 -250 0 0 {name=p5 lab=LAT}
C {devices/ipin.sym} -300 -220 0 0 {name=p6 lab=LATB}
C {devices/ipin.sym} -300 -190 0 0 {name=p7 lab=ST}
C {devices/ipin.sym} -300 -160 0 0 {name=p8 lab=STB}
C {devices/opin.sym} -300 -130 0 0 {name=p9 lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1
W=22
L=0.15
nf=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=LATB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {input tail, limits the pair
overdrive to keep the offset low,
hvt because it heads the input stage
in power-down} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M2
W=48
L=0.2
nf=12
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=DIN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {input pair; its area sets the slice's
offset (16 seeds at tt: 2.1 mV at W 16,
1.5 mV at W 48); L 0.2, because at L 0.5
it barely turns on at ss_cold} 380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3
W=48
L=0.2
nf=12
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 lab=DIP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {matches M2} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=DIN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=LATB}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {clears DIN while LAT is low} 1020 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=DIP}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=LATB}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {matches M4} 1340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M6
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=FOOT}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 lab=LAT}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {output tail} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M7
W=2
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
C {devices/lab_pin.sym} 340 190 0 1 {name=l25 lab=DECP}
C {devices/lab_pin.sym} 340 250 0 1 {name=l26 lab=FOOT}
C {devices/lab_pin.sym} 300 220 0 0 {name=l27 lab=DECN}
C {devices/lab_pin.sym} 340 220 0 1 {name=l28 lab=VSS}
T {regenerative NMOS pair,
long for matching} 380 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=M8
W=2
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
C {devices/lab_pin.sym} 660 190 0 1 {name=l29 lab=DECN}
C {devices/lab_pin.sym} 660 250 0 1 {name=l30 lab=FOOT}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=DECP}
C {devices/lab_pin.sym} 660 220 0 1 {name=l32 lab=VSS}
T {matches M7} 700 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M9
W=2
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
C {devices/lab_pin.sym} 980 190 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 980 250 0 1 {name=l34 lab=DECP}
C {devices/lab_pin.sym} 940 220 0 0 {name=l35 lab=DECN}
C {devices/lab_pin.sym} 980 220 0 1 {name=l36 lab=VDD}
T {regenerative PMOS pair,
long for matching} 1020 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=M10
W=2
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
C {devices/lab_pin.sym} 1300 190 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l38 lab=DECN}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l39 lab=DECP}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l40 lab=VDD}
T {matches M9} 1340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M11
W=6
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l42 lab=DECP}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=DIN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {holds DECP up until DIN rises,
stronger than M7 so that nothing
regenerates before the input stage acts} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M12
W=6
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
C {devices/lab_pin.sym} 340 470 0 1 {name=l46 lab=DECN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l47 lab=DIP}
C {devices/lab_pin.sym} 340 440 0 1 {name=l48 lab=VDD}
T {matches M11} 380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 660 0 0 {name=M13pi
W=1.18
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l50 lab=PULLUP13}
C {devices/lab_pin.sym} -20 660 0 0 {name=l51 lab=DECN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VDD}
T {coupling tri-state,
minimum load on DECN} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 660 0 0 {name=M13pe
W=1.18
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
C {devices/lab_pin.sym} 340 630 0 1 {name=l53 lab=PULLUP13}
C {devices/lab_pin.sym} 340 690 0 1 {name=l54 lab=HOLDP}
C {devices/lab_pin.sym} 300 660 0 0 {name=l55 lab=STB}
C {devices/lab_pin.sym} 340 660 0 1 {name=l56 lab=VDD}
T {enable of M13pi} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=M13ne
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
C {devices/lab_pin.sym} 660 630 0 1 {name=l57 lab=HOLDP}
C {devices/lab_pin.sym} 660 690 0 1 {name=l58 lab=PULLDOWN13}
C {devices/lab_pin.sym} 620 660 0 0 {name=l59 lab=ST}
C {devices/lab_pin.sym} 660 660 0 1 {name=l60 lab=VSS}
T {enable of M13ni} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=M13ni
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
C {devices/lab_pin.sym} 980 630 0 1 {name=l61 lab=PULLDOWN13}
C {devices/lab_pin.sym} 980 690 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 940 660 0 0 {name=l63 lab=DECN}
C {devices/lab_pin.sym} 980 660 0 1 {name=l64 lab=VSS}
T {pull-down of M13pi} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 660 0 0 {name=M14pi
W=1.18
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
C {devices/lab_pin.sym} 1300 630 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l66 lab=PULLUP14}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l67 lab=DECP}
C {devices/lab_pin.sym} 1300 660 0 1 {name=l68 lab=VDD}
T {matches M13} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 660 0 0 {name=M14pe
W=1.18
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
C {devices/lab_pin.sym} 1620 630 0 1 {name=l69 lab=PULLUP14}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l70 lab=HOLDN}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l71 lab=STB}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l72 lab=VDD}
T {enable of M14pi} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M14ne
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
C {devices/lab_pin.sym} 20 850 0 1 {name=l73 lab=HOLDN}
C {devices/lab_pin.sym} 20 910 0 1 {name=l74 lab=PULLDOWN14}
C {devices/lab_pin.sym} -20 880 0 0 {name=l75 lab=ST}
C {devices/lab_pin.sym} 20 880 0 1 {name=l76 lab=VSS}
T {enable of M14ni} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M14ni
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
C {devices/lab_pin.sym} 340 850 0 1 {name=l77 lab=PULLDOWN14}
C {devices/lab_pin.sym} 340 910 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 300 880 0 0 {name=l79 lab=DECP}
C {devices/lab_pin.sym} 340 880 0 1 {name=l80 lab=VSS}
T {pull-down of M14pi} 380 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1100 0 0 {name=M15pi
W=0.6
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l82 lab=PULLUP15}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l83 lab=HOLDP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=VDD}
T {hold loop, minimum size} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 1100 0 0 {name=M15pe
W=0.6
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
C {devices/lab_pin.sym} 340 1070 0 1 {name=l85 lab=PULLUP15}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l86 lab=HOLDN}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l87 lab=ST}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l88 lab=VDD}
T {enable of M15pi} 380 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M15ne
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
C {devices/lab_pin.sym} 660 1070 0 1 {name=l89 lab=HOLDN}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l90 lab=PULLDOWN15}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l91 lab=STB}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l92 lab=VSS}
T {enable of M15ni} 700 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=M15ni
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
C {devices/lab_pin.sym} 980 1070 0 1 {name=l93 lab=PULLDOWN15}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l95 lab=HOLDP}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l96 lab=VSS}
T {pull-down of M15pi} 1020 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 1100 0 0 {name=M16pi
W=0.6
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
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1300 1130 0 1 {name=l98 lab=PULLUP16}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l99 lab=HOLDN}
C {devices/lab_pin.sym} 1300 1100 0 1 {name=l100 lab=VDD}
T {matches M15} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 1100 0 0 {name=M16pe
W=0.6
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
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l101 lab=PULLUP16}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l102 lab=HOLDP}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l103 lab=ST}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l104 lab=VDD}
T {enable of M16pi} 1660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M16ne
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
C {devices/lab_pin.sym} 20 1290 0 1 {name=l105 lab=HOLDP}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l106 lab=PULLDOWN16}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l107 lab=STB}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l108 lab=VSS}
T {enable of M16ni} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=M16ni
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
C {devices/lab_pin.sym} 340 1290 0 1 {name=l109 lab=PULLDOWN16}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l111 lab=HOLDN}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l112 lab=VSS}
T {pull-down of M16pi} 380 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M17n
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
C {devices/lab_pin.sym} 20 1510 0 1 {name=l113 lab=Q}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l115 lab=HOLDN}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l116 lab=VSS}
T {drives an inv_1 and
its wire at full swing} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 1540 0 0 {name=M17p
W=2.35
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
C {devices/lab_pin.sym} 340 1510 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l118 lab=Q}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l119 lab=HOLDN}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l120 lab=VDD}
T {pairs with M17n} 380 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1760 0 0 {name=Cw1
value=9.7f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l121 lab=DECN}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l122 lab=VSS}
T {wire, extracted} 40 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1760 0 0 {name=Cw2
value=9.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l123 lab=DECP}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l124 lab=VSS}
T {wire, extracted} 360 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1760 0 0 {name=Cw3
value=13.1f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l125 lab=DIN}
C {devices/lab_pin.sym} 640 1790 0 1 {name=l126 lab=VSS}
T {wire, extracted} 680 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1760 0 0 {name=Cw4
value=13.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l127 lab=DIP}
C {devices/lab_pin.sym} 960 1790 0 1 {name=l128 lab=VSS}
T {wire, extracted} 1000 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1760 0 0 {name=Cw5
value=4.4f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l129 lab=FOOT}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l130 lab=VSS}
T {wire, extracted} 1320 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1760 0 0 {name=Cw6
value=5.4f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1730 0 1 {name=l131 lab=HOLDN}
C {devices/lab_pin.sym} 1600 1790 0 1 {name=l132 lab=VSS}
T {wire, extracted} 1640 1660 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=Cw7
value=4.7f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l133 lab=HOLDP}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l134 lab=VSS}
T {wire, extracted} 40 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1980 0 0 {name=Cw8
value=0.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l135 lab=PULLDOWN13}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l136 lab=VSS}
T {wire, extracted} 360 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1980 0 0 {name=Cw9
value=0.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 1950 0 1 {name=l137 lab=PULLDOWN14}
C {devices/lab_pin.sym} 640 2010 0 1 {name=l138 lab=VSS}
T {wire, extracted} 680 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1980 0 0 {name=Cw10
value=0.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 1950 0 1 {name=l139 lab=PULLDOWN15}
C {devices/lab_pin.sym} 960 2010 0 1 {name=l140 lab=VSS}
T {wire, extracted} 1000 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 1980 0 0 {name=Cw11
value=0.3f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l141 lab=PULLDOWN16}
C {devices/lab_pin.sym} 1280 2010 0 1 {name=l142 lab=VSS}
T {wire, extracted} 1320 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1980 0 0 {name=Cw12
value=0.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1950 0 1 {name=l143 lab=PULLUP13}
C {devices/lab_pin.sym} 1600 2010 0 1 {name=l144 lab=VSS}
T {wire, extracted} 1640 1880 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2200 0 0 {name=Cw13
value=0.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l145 lab=PULLUP14}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l146 lab=VSS}
T {wire, extracted} 40 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 2200 0 0 {name=Cw14
value=0.4f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l147 lab=PULLUP15}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l148 lab=VSS}
T {wire, extracted} 360 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 2200 0 0 {name=Cw15
value=0.4f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 2170 0 1 {name=l149 lab=PULLUP16}
C {devices/lab_pin.sym} 640 2230 0 1 {name=l150 lab=VSS}
T {wire, extracted} 680 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 2200 0 0 {name=Cw16
value=4.6f
lvs_ignore=open}
C {devices/lab_pin.sym} 960 2170 0 1 {name=l151 lab=Q}
C {devices/lab_pin.sym} 960 2230 0 1 {name=l152 lab=VSS}
T {wire, extracted} 1000 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 2200 0 0 {name=Cw17
value=29.0f
lvs_ignore=open}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l153 lab=TAIL}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l154 lab=VSS}
T {wire, extracted} 1320 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2200 0 0 {name=CwQ
value=10f
lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2170 0 1 {name=l155 lab=Q}
C {devices/lab_pin.sym} 1600 2230 0 1 {name=l156 lab=VSS}
T {route to the control, estimated} 1640 2100 0 0 0.2 0.2 {}
