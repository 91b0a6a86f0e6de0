v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -60 -500 0 0 0.3 0.3 {}
T {output inverter} 180 -500 0 0 0.3 0.3 {}
N 20 -420 20 -290 {lab=VPWR}
N 20 -110 20 20 {lab=VGND}
N 20 -260 40 -260 {lab=VPB}
N 20 -140 40 -140 {lab=VNB}
N -20 -260 -20 -200 {lab=A}
N -20 -200 -20 -140 {lab=A}
N -60 -200 -20 -200 {lab=A}
N 20 -230 20 -200 {lab=n1}
N 20 -200 20 -170 {lab=n1}
N 20 -200 60 -200 {lab=n1}
N 260 -420 260 -290 {lab=VPWR}
N 260 -110 260 20 {lab=VGND}
N 260 -260 280 -260 {lab=VPB}
N 260 -140 280 -140 {lab=VNB}
N 220 -260 220 -200 {lab=n1}
N 220 -200 220 -140 {lab=n1}
N 180 -200 220 -200 {lab=n1}
N 260 -230 260 -200 {lab=X}
N 260 -200 260 -170 {lab=X}
N 260 -200 300 -200 {lab=X}
N 500 -420 500 -290 {lab=VPWR}
N 500 -110 500 20 {lab=VGND}
N 500 -260 520 -260 {lab=VPB}
N 500 -140 520 -140 {lab=VNB}
N 460 -260 460 -200 {lab=n1}
N 460 -200 460 -140 {lab=n1}
N 420 -200 460 -200 {lab=n1}
N 500 -230 500 -200 {lab=X}
N 500 -200 500 -170 {lab=X}
N 500 -200 540 -200 {lab=X}
N -200 -420 20 -420 {lab=VPWR}
N -200 20 20 20 {lab=VGND}
N 20 -420 260 -420 {lab=VPWR}
N 20 20 260 20 {lab=VGND}
N 260 -420 500 -420 {lab=VPWR}
N 260 20 500 20 {lab=VGND}
C {devices/ipin.sym} -60 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} 540 -200 0 0 {name=p2 lab=X}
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
C {devices/lab_pin.sym} 60 -200 0 1 {name=l3 lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -260 0 0 {name=MP2
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -140 0 0 {name=MN2
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l4 lab=VPB}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l5 lab=VNB}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l7 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -260 0 0 {name=MP3
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -140 0 0 {name=MN3
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l9 lab=VNB}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l10 lab=n1}
