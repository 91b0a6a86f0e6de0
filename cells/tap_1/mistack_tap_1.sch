v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {well and substrate tie, no devices} -120 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -80 -80 0 1 {name=p1 lab=VPWR}
C {devices/iopin.sym} -80 -40 0 1 {name=p2 lab=VGND}
