v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {forced-stack inverter} -60 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -360 0 0 {name=MP1A
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -260 0 0 {name=MP1B
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN1B
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN1A
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -420 20 -390 {lab=VPWR}
N 20 -330 20 -310 {lab=pm1}
N 20 -310 20 -290 {lab=pm1}
N 20 -310 60 -310 {lab=pm1}
C {devices/lab_pin.sym} 60 -310 0 1 {name=l1 lab=pm1}
N 20 -230 20 -200 {lab=Y}
N 20 -200 20 -170 {lab=Y}
N 20 -110 20 -90 {lab=nm1}
N 20 -90 20 -70 {lab=nm1}
N 20 -90 60 -90 {lab=nm1}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l2 lab=nm1}
N 20 -10 20 20 {lab=VGND}
N -20 -360 -20 -260 {lab=A}
N -20 -260 -20 -200 {lab=A}
N -20 -200 -20 -140 {lab=A}
N -20 -140 -20 -40 {lab=A}
N 20 -200 60 -200 {lab=Y}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l4 lab=A}
N -40 -200 -20 -200 {lab=A}
N 20 -360 40 -360 {lab=VPB}
C {devices/lab_pin.sym} 40 -360 0 1 {name=l5 lab=VPB}
N 20 -260 40 -260 {lab=VPB}
C {devices/lab_pin.sym} 40 -260 0 1 {name=l6 lab=VPB}
N 20 -140 40 -140 {lab=VNB}
C {devices/lab_pin.sym} 40 -140 0 1 {name=l7 lab=VNB}
N 20 -40 40 -40 {lab=VNB}
C {devices/lab_pin.sym} 40 -40 0 1 {name=l8 lab=VNB}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 20 20 0 1 {name=l10 lab=VGND}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -140 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -420 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} -400 20 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} -400 -500 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} -400 100 0 1 {name=p6 lab=VNB}
