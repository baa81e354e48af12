v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset-cancelled preamplifier} -260 -560 0 0 0.5 0.5 {}
T {gm1 drives the outputs through the cascode, gm2 stores the output offset
on its hold capacitors during auto-zero and cancels it while amplifying.
gm1 + drains to OUTN so that OUTP rises when VIN is above VREF.
Sizing (benches/sizing.tcl on Cp1 80 fF, CLatch 20 fF, Coc 72 fF, Vin 5 mV,
Vpass 40 mV, gm total 2.1 mS, five time constants): optimum gm1 0.93 mS,
gm2 1.01 mS, gm3 0.16 mS. gm1 is set at 0.95 mS; gm2 is 0.34 mS, below its
optimum, to keep the hold capacitors' auto-zero time constant near 0.45 ns
(Coc over gm2 at 0.21 ns, plus the switch resistance) with half the current.} -260 -500 0 0 0.25 0.25 {}

C {devices/iopin.sym} -260 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -260 -320 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} -260 -290 0 0 {name=p4 lab=VREF}
C {devices/opin.sym} -260 -260 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -260 -230 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -260 -200 0 0 {name=p7 lab=SMP}
C {devices/ipin.sym} -260 -170 0 0 {name=p8 lab=SMPB}
C {devices/ipin.sym} -260 -140 0 0 {name=p9 lab=SHT}
C {devices/ipin.sym} -260 -110 0 0 {name=p10 lab=SHTB}
C {devices/ipin.sym} -260 -80 0 0 {name=p11 lab=AZ}
C {devices/ipin.sym} -260 -50 0 0 {name=p12 lab=AZB}
C {devices/ipin.sym} -260 -20 0 0 {name=p13 lab=EQ}
C {devices/ipin.sym} -260 10 0 0 {name=p14 lab=EQB}
C {devices/ipin.sym} -260 40 0 0 {name=p15 lab=VBN}
C {devices/ipin.sym} -260 70 0 0 {name=p16 lab=VBP}
C {devices/ipin.sym} -260 100 0 0 {name=p17 lab=VBC}

C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MS1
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
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=SMP}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=GP}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=VSS}
T {sample gate, with MS2 a transmission gate,
W 4 so that gm1 + follows VIN within 0.1 ns} 150 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MS2
W=8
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=GP}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=SMPB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
T {sample gate, PMOS half} 450 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MS3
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
C {devices/lab_pin.sym} 720 -430 0 1 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l10 lab=SHT}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l11 lab=GP}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l12 lab=VSS}
T {ties gm1 + to the tap outside amplify, W 4
so the last sample is gone before auto-zero} 750 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MS4
W=8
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l13 lab=GP}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l14 lab=SHTB}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l15 lab=VREF}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l16 lab=VDD}
T {tap gate, PMOS half} 1050 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -150 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -180 0 1 {name=l17 lab=XN}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l18 lab=GP}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l19 lab=TAIL1}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l20 lab=VSS}
T {gm1 about 0.95 mS at 50 uA, 20 fF of gate} 150 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -180 0 1 {name=l21 lab=XP}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l22 lab=VREF}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l23 lab=TAIL1}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l24 lab=VSS}
T {matches M1} 450 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 80 100 0 0 {name=l26 lab=VBC}
C {devices/lab_pin.sym} 120 130 0 1 {name=l27 lab=XN}
C {devices/lab_pin.sym} 120 100 0 1 {name=l28 lab=VSS}
T {cascode, holds gm1 drains near 0.6 V} 150 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l30 lab=VBC}
C {devices/lab_pin.sym} 420 130 0 1 {name=l31 lab=XP}
C {devices/lab_pin.sym} 420 100 0 1 {name=l32 lab=VSS}
T {matches M3} 450 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 250 350 0 0 {name=MT1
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
C {devices/lab_pin.sym} 270 320 0 1 {name=l33 lab=TAIL1}
C {devices/lab_pin.sym} 230 350 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 270 380 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 270 350 0 1 {name=l36 lab=VSS}
T {four VBN units, 100 uA at code 7} 300 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MP1
W=30
L=0.5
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
C {devices/lab_pin.sym} 720 -180 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l40 lab=VDD}
T {3/4 of the bias diode, 75 uA} 750 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MP2
W=30
L=0.5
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
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l44 lab=VDD}
T {matches MP1} 1050 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M5
W=4
L=0.3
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 680 100 0 0 {name=l46 lab=HP}
C {devices/lab_pin.sym} 720 130 0 1 {name=l47 lab=TAIL2}
C {devices/lab_pin.sym} 720 100 0 1 {name=l48 lab=VSS}
T {gm2 about 0.34 mS at 25 uA} 750 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M6
W=4
L=0.3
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} 980 100 0 0 {name=l50 lab=HN}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l51 lab=TAIL2}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l52 lab=VSS}
T {matches M5} 1050 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 350 0 0 {name=MT2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 870 320 0 1 {name=l53 lab=TAIL2}
C {devices/lab_pin.sym} 830 350 0 0 {name=l54 lab=CMX}
C {devices/lab_pin.sym} 870 380 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 870 350 0 1 {name=l56 lab=VSS}
T {CMFB tail, twice MCD, about 50 uA} 900 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CHP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l57 lab=HP}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l58 lab=VSS}
T {hold capacitor Coc, about 80 fF} 1330 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 100 0 0 {name=CHN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 70 0 1 {name=l59 lab=HN}
C {devices/lab_pin.sym} 1450 130 0 1 {name=l60 lab=VSS}
T {matches CHP} 1480 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MA1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l61 lab=HP}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l62 lab=AZB}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l63 lab=OUTP}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l64 lab=VDD}
T {closes gm2 onto OUTP in auto-zero} 1350 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MA2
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l66 lab=AZ}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l67 lab=HP}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l68 lab=VSS}
T {NMOS half, offsets the PMOS charge} 1650 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MA3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l69 lab=HN}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l70 lab=AZB}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l72 lab=VDD}
T {matches MA1} 1350 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MA4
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
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l74 lab=AZ}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l75 lab=HN}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l76 lab=VSS}
T {matches MA2} 1650 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=ME1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l78 lab=EQB}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l80 lab=VDD}
T {equalises the outputs after the strobe} 1950 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=ME2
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
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l82 lab=EQ}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l83 lab=OUTN}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l84 lab=VSS}
T {NMOS half of the equaliser} 1950 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 350 0 0 {name=MF1
W=12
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
C {devices/lab_pin.sym} 1320 320 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l86 lab=OUTP}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l87 lab=CMX}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l88 lab=VSS}
T {CMFB follower, 12 uA} 1350 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 350 0 0 {name=MF2
W=12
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
C {devices/lab_pin.sym} 1620 320 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l90 lab=OUTN}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l91 lab=CMX}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l92 lab=VSS}
T {matches MF1} 1650 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 350 0 0 {name=MCD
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l93 lab=CMX}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l94 lab=CMX}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l96 lab=VSS}
T {CMFB diode, sets the output level} 1950 300 0 0 0.2 0.2 {}

T {wires, estimated} 2200 -450 0 0 0.2 0.2 {}

C {devices/capa.sym} 2200 -350 0 0 {name=Cw1
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 2200 -380 0 1 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 2200 -320 0 1 {name=l98 lab=VSS}

C {devices/capa.sym} 2300 -350 0 0 {name=Cw2
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 2300 -380 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 2300 -320 0 1 {name=l100 lab=VSS}

C {devices/capa.sym} 2200 -200 0 0 {name=Cw3
value=2f
lvs_ignore=open}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l101 lab=XP}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l102 lab=VSS}

C {devices/capa.sym} 2300 -200 0 0 {name=Cw4
value=2f
lvs_ignore=open}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l103 lab=XN}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l104 lab=VSS}

C {devices/capa.sym} 2200 -50 0 0 {name=Cw5
value=2f
lvs_ignore=open}
C {devices/lab_pin.sym} 2200 -80 0 1 {name=l105 lab=HP}
C {devices/lab_pin.sym} 2200 -20 0 1 {name=l106 lab=VSS}

C {devices/capa.sym} 2300 -50 0 0 {name=Cw6
value=2f
lvs_ignore=open}
C {devices/lab_pin.sym} 2300 -80 0 1 {name=l107 lab=HN}
C {devices/lab_pin.sym} 2300 -20 0 1 {name=l108 lab=VSS}

C {devices/capa.sym} 2200 100 0 0 {name=Cw7
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 2200 70 0 1 {name=l109 lab=GP}
C {devices/lab_pin.sym} 2200 130 0 1 {name=l110 lab=VSS}
