v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fill, no devices} -120 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -80 -160 0 1 {name=p1 lab=VPWR}
C {devices/iopin.sym} -80 -120 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} -80 -80 0 1 {name=p3 lab=VPB}
C {devices/iopin.sym} -80 -40 0 1 {name=p4 lab=VNB}
