v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -260 -560 0 0 0.5 0.5 {}
T {Every segment is one unit (W 2.85, L 2.0, about 365 ohm),
so the string is about 2.9 kohm and the middle tap sees about 730 ohm.
Units share width and orientation so that they track.} -260 -500 0 0 0.25 0.25 {}
T {Dummy units keep the end segments' surroundings
equal to the inner ones. Both terminals of each dummy
sit on one reference pin, so it carries no current.} 200 -500 0 0 0.25 0.25 {}

C {devices/ipin.sym} -220 -380 0 0 {name=p1 lab=VREFH}
C {devices/ipin.sym} -220 -340 0 0 {name=p2 lab=VREFL}
C {devices/opin.sym} -140 -280 0 0 {name=p3 lab=TAP1}
C {devices/opin.sym} -140 -250 0 0 {name=p4 lab=TAP2}
C {devices/opin.sym} -140 -220 0 0 {name=p5 lab=TAP3}
C {devices/opin.sym} -140 -190 0 0 {name=p6 lab=TAP4}
C {devices/opin.sym} -140 -160 0 0 {name=p7 lab=TAP5}
C {devices/opin.sym} -140 -130 0 0 {name=p8 lab=TAP6}
C {devices/opin.sym} -140 -100 0 0 {name=p9 lab=TAP7}
C {devices/iopin.sym} -220 -40 0 0 {name=p10 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 200 -380 0 0 {name=RDH
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -410 0 1 {name=l1 lab=VREFH}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l2 lab=VREFH}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l3 lab=VSS}
T {dummy, no current} 230 -390 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 -280 0 0 {name=R8
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -310 0 1 {name=l4 lab=VREFH}
C {devices/lab_pin.sym} 200 -250 0 1 {name=l5 lab=TAP7}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l6 lab=VSS}
T {unit segment} 230 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 -180 0 0 {name=R7
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -210 0 1 {name=l7 lab=TAP7}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l8 lab=TAP6}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l9 lab=VSS}
T {unit segment} 230 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 -80 0 0 {name=R6
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -110 0 1 {name=l10 lab=TAP6}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l11 lab=TAP5}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l12 lab=VSS}
T {unit segment} 230 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 20 0 0 {name=R5
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l13 lab=TAP5}
C {devices/lab_pin.sym} 200 50 0 1 {name=l14 lab=TAP4}
C {devices/lab_pin.sym} 180 20 0 0 {name=l15 lab=VSS}
T {unit segment} 230 10 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=R4
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 90 0 1 {name=l16 lab=TAP4}
C {devices/lab_pin.sym} 200 150 0 1 {name=l17 lab=TAP3}
C {devices/lab_pin.sym} 180 120 0 0 {name=l18 lab=VSS}
T {unit segment} 230 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=R3
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 190 0 1 {name=l19 lab=TAP3}
C {devices/lab_pin.sym} 200 250 0 1 {name=l20 lab=TAP2}
C {devices/lab_pin.sym} 180 220 0 0 {name=l21 lab=VSS}
T {unit segment} 230 210 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=R2
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 290 0 1 {name=l22 lab=TAP2}
C {devices/lab_pin.sym} 200 350 0 1 {name=l23 lab=TAP1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l24 lab=VSS}
T {unit segment} 230 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 420 0 0 {name=R1
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 390 0 1 {name=l25 lab=TAP1}
C {devices/lab_pin.sym} 200 450 0 1 {name=l26 lab=VREFL}
C {devices/lab_pin.sym} 180 420 0 0 {name=l27 lab=VSS}
T {unit segment} 230 410 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=RDL
W=2.85
L=2.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 490 0 1 {name=l28 lab=VREFL}
C {devices/lab_pin.sym} 200 550 0 1 {name=l29 lab=VREFL}
C {devices/lab_pin.sym} 180 520 0 0 {name=l30 lab=VSS}
T {dummy, no current} 230 510 0 0 0.2 0.2 {}

C {devices/capa.sym} 420 -180 0 0 {name=Cw1
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l31 lab=TAP7}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l32 lab=VSS}
C {devices/capa.sym} 420 -80 0 0 {name=Cw2
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l33 lab=TAP6}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 420 20 0 0 {name=Cw3
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l35 lab=TAP5}
C {devices/lab_pin.sym} 420 50 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 420 120 0 0 {name=Cw4
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 90 0 1 {name=l37 lab=TAP4}
C {devices/lab_pin.sym} 420 150 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 420 220 0 0 {name=Cw5
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 190 0 1 {name=l39 lab=TAP3}
C {devices/lab_pin.sym} 420 250 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 420 320 0 0 {name=Cw6
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 290 0 1 {name=l41 lab=TAP2}
C {devices/lab_pin.sym} 420 350 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 420 420 0 0 {name=Cw7
value=8f
lvs_ignore=open}
C {devices/lab_pin.sym} 420 390 0 1 {name=l43 lab=TAP1}
C {devices/lab_pin.sym} 420 450 0 1 {name=l44 lab=VSS}
T {tap wire loads, estimated} 450 -240 0 0 0.2 0.2 {}

T {Each tap carries 1.8 pF, so the charge that a slice returns from its input
gate after a full-scale sample moves the tap by under 2 mV instead of 11 mV.} 700 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -180 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -210 0 1 {name=ld1a lab=TAP1}
C {devices/lab_pin.sym} 700 -150 0 1 {name=ld1b lab=VSS}
T {tap decoupling, about 1.8 pF} 730 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -180 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -210 0 1 {name=ld2a lab=TAP2}
C {devices/lab_pin.sym} 850 -150 0 1 {name=ld2b lab=VSS}
T {matches CD1} 880 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -180 0 0 {name=CD3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=ld3a lab=TAP3}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=ld3b lab=VSS}
T {matches CD1} 1030 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -180 0 0 {name=CD4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -210 0 1 {name=ld4a lab=TAP4}
C {devices/lab_pin.sym} 1150 -150 0 1 {name=ld4b lab=VSS}
T {matches CD1} 1180 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -180 0 0 {name=CD5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -210 0 1 {name=ld5a lab=TAP5}
C {devices/lab_pin.sym} 1300 -150 0 1 {name=ld5b lab=VSS}
T {matches CD1} 1330 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -180 0 0 {name=CD6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -210 0 1 {name=ld6a lab=TAP6}
C {devices/lab_pin.sym} 1450 -150 0 1 {name=ld6b lab=VSS}
T {matches CD1} 1480 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -180 0 0 {name=CD7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=ld7a lab=TAP7}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=ld7b lab=VSS}
T {matches CD1} 1630 -230 0 0 0.2 0.2 {}
