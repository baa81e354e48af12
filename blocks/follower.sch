v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch input buffer} -300 -820 0 0 0.5 0.5 {}
T {Written by scripts/schematics/follower.tcl. Change the script and rerun it.
The followers use lvt devices because a regular nfet drops the output to about 0.43 V at
ss, -40 C and 1.7 V. Bulks stay on VSS, so the gain includes body effect. Each follower
runs at the gm3 of the constant-total-transconductance split at the drawn capacitances,
so the current that the third release spent here drives gm2's tail instead.} -300 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -370 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -310 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -250 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 -220 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -300 -190 0 0 {name=p7 lab=VBN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {gm3 of the split, 0.22 mS at 10 uA} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 340 30 0 1 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {matches M1} 380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3
W=3.2
L=0.5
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 660 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {a tenth of the VBN diode, 10 uA
at code 7} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4
W=3.2
L=0.5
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {matches M3} 1020 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 220 0 0 {name=Cw1
value=8.0f
lvs_ignore=open}
C {devices/lab_pin.sym} 0 190 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 0 250 0 1 {name=l18 lab=VSS}
T {wire, extracted} 40 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 220 0 0 {name=Cw2
value=7.9f
lvs_ignore=open}
C {devices/lab_pin.sym} 320 190 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 320 250 0 1 {name=l20 lab=VSS}
T {wire, extracted} 360 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 220 0 0 {name=Cw3
value=1.0f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 190 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 640 250 0 1 {name=l22 lab=OUTN}
T {coupling, extracted} 680 120 0 0 0.2 0.2 {}
