v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 30 {lab=Y}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -100 -150 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} -100 150 0 1 {name=p4 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -6O 0 0 {name=MP1
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 lab=VGND}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 20 60 0 1 {name=l6 lab=VGND}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=Y}
