v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {forced-stack buffer} -60 -560 0 0 0.3 0.3 {}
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
N 20 -230 20 -200 {lab=n1}
N 20 -200 20 -170 {lab=n1}
N 20 -110 20 -90 {lab=nm1}
N 20 -90 20 -70 {lab=nm1}
N 20 -90 60 -90 {lab=nm1}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l2 lab=nm1}
N 20 -10 20 20 {lab=VGND}
N -20 -360 -20 -260 {lab=A}
N -20 -260 -20 -200 {lab=A}
N -20 -200 -20 -140 {lab=A}
N -20 -140 -20 -40 {lab=A}
N 20 -200 60 -200 {lab=n1}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l3 lab=n1}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -360 0 0 {name=MP2A
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -260 0 0 {name=MP2B
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MN2B
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MN2A
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 220 -420 220 -390 {lab=VPWR}
N 220 -330 220 -310 {lab=pm2}
N 220 -310 220 -290 {lab=pm2}
N 220 -310 260 -310 {lab=pm2}
C {devices/lab_pin.sym} 260 -310 0 1 {name=l11 lab=pm2}
N 220 -230 220 -200 {lab=X}
N 220 -200 220 -170 {lab=X}
N 220 -110 220 -90 {lab=nm2}
N 220 -90 220 -70 {lab=nm2}
N 220 -90 260 -90 {lab=nm2}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l12 lab=nm2}
N 220 -10 220 20 {lab=VGND}
N 180 -360 180 -260 {lab=n1}
N 180 -260 180 -200 {lab=n1}
N 180 -200 180 -140 {lab=n1}
N 180 -140 180 -40 {lab=n1}
N 220 -200 260 -200 {lab=X}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l14 lab=n1}
N 160 -200 180 -200 {lab=n1}
N 220 -360 240 -360 {lab=VPB}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l15 lab=VPB}
N 220 -260 240 -260 {lab=VPB}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l16 lab=VPB}
N 220 -140 240 -140 {lab=VNB}
C {devices/lab_pin.sym} 240 -140 0 1 {name=l17 lab=VNB}
N 220 -40 240 -40 {lab=VNB}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l18 lab=VNB}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l19 lab=VPWR}
C {devices/lab_pin.sym} 220 20 0 1 {name=l20 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -360 0 0 {name=MP3A
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -260 0 0 {name=MP3B
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=MN3B
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MN3A
L=0.15
W=0.65
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 420 -420 420 -390 {lab=VPWR}
N 420 -330 420 -310 {lab=pm3}
N 420 -310 420 -290 {lab=pm3}
N 420 -310 460 -310 {lab=pm3}
C {devices/lab_pin.sym} 460 -310 0 1 {name=l21 lab=pm3}
N 420 -230 420 -200 {lab=X}
N 420 -200 420 -170 {lab=X}
N 420 -110 420 -90 {lab=nm3}
N 420 -90 420 -70 {lab=nm3}
N 420 -90 460 -90 {lab=nm3}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l22 lab=nm3}
N 420 -10 420 20 {lab=VGND}
N 380 -360 380 -260 {lab=n1}
N 380 -260 380 -200 {lab=n1}
N 380 -200 380 -140 {lab=n1}
N 380 -140 380 -40 {lab=n1}
N 420 -200 460 -200 {lab=X}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l23 lab=X}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l24 lab=n1}
N 360 -200 380 -200 {lab=n1}
N 420 -360 440 -360 {lab=VPB}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l25 lab=VPB}
N 420 -260 440 -260 {lab=VPB}
C {devices/lab_pin.sym} 440 -260 0 1 {name=l26 lab=VPB}
N 420 -140 440 -140 {lab=VNB}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l27 lab=VNB}
N 420 -40 440 -40 {lab=VNB}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l28 lab=VNB}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l29 lab=VPWR}
C {devices/lab_pin.sym} 420 20 0 1 {name=l30 lab=VGND}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -140 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -400 -420 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} -400 20 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} -400 -500 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} -400 100 0 1 {name=p6 lab=VNB}
