v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch input buffer} -260 -420 0 0 0.5 0.5 {}
T {The followers use lvt devices because a regular nfet
drops the output to about 0.43 V at ss, -40 C and 1.7 V.
Bulks stay on VSS, so the gain includes body effect.
benches/sizing.tcl puts the optimum gm3 at 0.16 mS; each follower runs near
0.8 mS because its width is set by the output level at ss and -40 C, and the
extra gm only shortens the latch input's settling.} -260 -360 0 0 0.25 0.25 {}

C {devices/iopin.sym} -220 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -220 -230 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -220 -190 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -220 -160 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -140 -120 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -140 -90 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -220 -50 0 0 {name=p7 lab=VBN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 lab=VSS}
T {W 12 puts the output at 0.52 V (ss, -40 C,
1.7 V, 1.25 V in) to 0.85 V (ff, 85 C, 1.9 V,
1.40 V in), gain 0.86 to 0.89} 150 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=VSS}
T {matches M1} 450 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M3
W=16
L=0.5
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
C {devices/lab_pin.sym} 120 -70 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l12 lab=VSS}
T {half the VBN diode, 50 uA at code 7} 150 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M4
W=16
L=0.5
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l16 lab=VSS}
T {matches M3} 450 -140 0 0 0.2 0.2 {}

C {devices/capa.sym} 640 -140 0 0 {name=Cw1
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 640 -110 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 740 -140 0 0 {name=Cw2
value=3f
lvs_ignore=open}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l19 lab=OUTN}
C {devices/lab_pin.sym} 740 -110 0 1 {name=l20 lab=VSS}
T {wires to the latch, estimated} 620 -200 0 0 0.2 0.2 {}
