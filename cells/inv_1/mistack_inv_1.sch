v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter} -60 -500 0 0 0.3 0.3 {}
N 20 -420 20 -290 {lab=VPWR}
N 20 -110 20 20 {lab=VGND}
N 20 -260 40 -260 {lab=VPB}
N 20 -140 40 -140 {lab=VNB}
N -20 -260 -20 -200 {lab=A}
N -20 -200 -20 -140 {lab=A}
N -60 -200 -20 -200 {lab=A}
N 20 -230 20 -200 {lab=Y}
N 20 -200 20 -170 {lab=Y}
N 20 -200 60 -200 {lab=Y}
N -200 -420 20 -420 {lab=VPWR}
N -200 20 20 20 {lab=VGND}
C {devices/ipin.sym} -60 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} 60 -200 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -200 -420 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} -200 20 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} -200 -500 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} -200 100 0 1 {name=p6 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MP1
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN1
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -260 0 1 {name=l1 lab=VPB}
C {devices/lab_pin.sym} 40 -140 0 1 {name=l2 lab=VNB}
