v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -60 -500 0 0 0.3 0.3 {}
T {clock buffer} 180 -500 0 0 0.3 0.3 {}
T {master input} 420 -500 0 0 0.3 0.3 {}
T {master inverter} 660 -500 0 0 0.3 0.3 {}
T {master feedback} 900 -500 0 0 0.3 0.3 {}
T {slave input} 1140 -500 0 0 0.3 0.3 {}
T {slave inverter} 1380 -500 0 0 0.3 0.3 {}
T {slave feedback} 1620 -500 0 0 0.3 0.3 {}
T {output driver} 1860 -500 0 0 0.3 0.3 {}
T {sleep switches of the retained rails} -640 -660 0 0 0.3 0.3 {}
T {sleep switches of the collapsing rails} -1240 -660 0 0 0.3 0.3 {}
N 20 -420 20 -390 {lab=VVDD}
N 20 -110 20 20 {lab=VGNDV}
N 20 -360 40 -360 {lab=VPB}
N 20 -260 40 -260 {lab=VPB}
N 20 -140 40 -140 {lab=VNB}
N 20 -330 20 -310 {lab=x1}
N 20 -310 20 -290 {lab=x1}
N 20 -310 60 -310 {lab=x1}
N -20 -260 -20 -200 {lab=CLK}
N -20 -200 -20 -140 {lab=CLK}
N -60 -200 -20 -200 {lab=CLK}
N 20 -230 20 -200 {lab=ckb}
N 20 -200 20 -170 {lab=ckb}
N 20 -200 60 -200 {lab=ckb}
N -60 -360 -20 -360 {lab=CLK}
N 260 -420 260 -390 {lab=VVDD}
N 260 -10 260 20 {lab=VGNDV}
N 260 -360 280 -360 {lab=VPB}
N 260 -260 280 -260 {lab=VPB}
N 260 -140 280 -140 {lab=VNB}
N 260 -40 280 -40 {lab=VNB}
N 260 -330 260 -310 {lab=x2}
N 260 -310 260 -290 {lab=x2}
N 260 -310 300 -310 {lab=x2}
N 260 -110 260 -90 {lab=y2}
N 260 -90 260 -70 {lab=y2}
N 260 -90 300 -90 {lab=y2}
N 220 -260 220 -200 {lab=ckb}
N 220 -200 220 -140 {lab=ckb}
N 180 -200 220 -200 {lab=ckb}
N 260 -230 260 -200 {lab=ckp}
N 260 -200 260 -170 {lab=ckp}
N 260 -200 300 -200 {lab=ckp}
N 180 -360 220 -360 {lab=ckb}
N 180 -40 220 -40 {lab=ckb}
N 500 -420 500 -390 {lab=VVDDX}
N 500 -10 500 20 {lab=VGNDX}
N 500 -360 520 -360 {lab=VPB}
N 500 -260 520 -260 {lab=VPB}
N 500 -140 520 -140 {lab=VNB}
N 500 -40 520 -40 {lab=VNB}
N 500 -330 500 -310 {lab=x3}
N 500 -310 500 -290 {lab=x3}
N 500 -310 540 -310 {lab=x3}
N 500 -110 500 -90 {lab=y3}
N 500 -90 500 -70 {lab=y3}
N 500 -90 540 -90 {lab=y3}
N 460 -260 460 -200 {lab=D}
N 460 -200 460 -140 {lab=D}
N 420 -200 460 -200 {lab=D}
N 500 -230 500 -200 {lab=mb}
N 500 -200 500 -170 {lab=mb}
N 500 -200 540 -200 {lab=mb}
N 420 -360 460 -360 {lab=ckp}
N 420 -40 460 -40 {lab=ckb}
N 740 -420 740 -290 {lab=VVDDX}
N 740 -110 740 20 {lab=VGNDX}
N 740 -260 760 -260 {lab=VPB}
N 740 -140 760 -140 {lab=VNB}
N 700 -260 700 -200 {lab=mb}
N 700 -200 700 -140 {lab=mb}
N 660 -200 700 -200 {lab=mb}
N 740 -230 740 -200 {lab=m}
N 740 -200 740 -170 {lab=m}
N 740 -200 780 -200 {lab=m}
N 980 -420 980 -390 {lab=VVDD}
N 980 -10 980 20 {lab=VGNDV}
N 980 -360 1000 -360 {lab=VPB}
N 980 -260 1000 -260 {lab=VPB}
N 980 -140 1000 -140 {lab=VNB}
N 980 -40 1000 -40 {lab=VNB}
N 980 -330 980 -310 {lab=x5}
N 980 -310 980 -290 {lab=x5}
N 980 -310 1020 -310 {lab=x5}
N 980 -110 980 -90 {lab=y5}
N 980 -90 980 -70 {lab=y5}
N 980 -90 1020 -90 {lab=y5}
N 940 -260 940 -200 {lab=m}
N 940 -200 940 -140 {lab=m}
N 900 -200 940 -200 {lab=m}
N 980 -230 980 -200 {lab=mb}
N 980 -200 980 -170 {lab=mb}
N 980 -200 1020 -200 {lab=mb}
N 900 -360 940 -360 {lab=ckb}
N 900 -40 940 -40 {lab=ckp}
N 1220 -420 1220 -390 {lab=VVDD}
N 1220 -10 1220 20 {lab=VGNDV}
N 1220 -360 1240 -360 {lab=VPB}
N 1220 -260 1240 -260 {lab=VPB}
N 1220 -140 1240 -140 {lab=VNB}
N 1220 -40 1240 -40 {lab=VNB}
N 1220 -330 1220 -310 {lab=x6}
N 1220 -310 1220 -290 {lab=x6}
N 1220 -310 1260 -310 {lab=x6}
N 1220 -110 1220 -90 {lab=y6}
N 1220 -90 1220 -70 {lab=y6}
N 1220 -90 1260 -90 {lab=y6}
N 1180 -260 1180 -200 {lab=m}
N 1180 -200 1180 -140 {lab=m}
N 1140 -200 1180 -200 {lab=m}
N 1220 -230 1220 -200 {lab=sb}
N 1220 -200 1220 -170 {lab=sb}
N 1220 -200 1260 -200 {lab=sb}
N 1140 -360 1180 -360 {lab=ckb}
N 1140 -40 1180 -40 {lab=ckp}
N 1460 -420 1460 -390 {lab=VVDD}
N 1460 -10 1460 20 {lab=VGNDV}
N 1460 -360 1480 -360 {lab=VPB}
N 1460 -260 1480 -260 {lab=VPB}
N 1460 -140 1480 -140 {lab=VNB}
N 1460 -40 1480 -40 {lab=VNB}
N 1460 -330 1460 -310 {lab=x7}
N 1460 -310 1460 -290 {lab=x7}
N 1460 -310 1500 -310 {lab=x7}
N 1460 -110 1460 -90 {lab=y7}
N 1460 -90 1460 -70 {lab=y7}
N 1460 -90 1500 -90 {lab=y7}
N 1420 -260 1420 -200 {lab=sb}
N 1420 -200 1420 -140 {lab=sb}
N 1380 -200 1420 -200 {lab=sb}
N 1460 -230 1460 -200 {lab=s}
N 1460 -200 1460 -170 {lab=s}
N 1460 -200 1500 -200 {lab=s}
N 1380 -360 1420 -360 {lab=sb}
N 1380 -40 1420 -40 {lab=sb}
N 1700 -420 1700 -390 {lab=VVDD}
N 1700 -10 1700 20 {lab=VGNDV}
N 1700 -360 1720 -360 {lab=VPB}
N 1700 -260 1720 -260 {lab=VPB}
N 1700 -140 1720 -140 {lab=VNB}
N 1700 -40 1720 -40 {lab=VNB}
N 1700 -330 1700 -310 {lab=x8}
N 1700 -310 1700 -290 {lab=x8}
N 1700 -310 1740 -310 {lab=x8}
N 1700 -110 1700 -90 {lab=y8}
N 1700 -90 1700 -70 {lab=y8}
N 1700 -90 1740 -90 {lab=y8}
N 1660 -260 1660 -200 {lab=s}
N 1660 -200 1660 -140 {lab=s}
N 1620 -200 1660 -200 {lab=s}
N 1700 -230 1700 -200 {lab=sb}
N 1700 -200 1700 -170 {lab=sb}
N 1700 -200 1740 -200 {lab=sb}
N 1620 -360 1660 -360 {lab=ckp}
N 1620 -40 1660 -40 {lab=ckb}
N 1940 -420 1940 -390 {lab=VVDD}
N 1940 -110 1940 20 {lab=VGNDV}
N 1940 -360 1960 -360 {lab=VPB}
N 1940 -260 1960 -260 {lab=VPB}
N 1940 -140 1960 -140 {lab=VNB}
N 1940 -330 1940 -310 {lab=x9}
N 1940 -310 1940 -290 {lab=x9}
N 1940 -310 1980 -310 {lab=x9}
N 1900 -260 1900 -200 {lab=sb}
N 1900 -200 1900 -140 {lab=sb}
N 1860 -200 1900 -200 {lab=sb}
N 1940 -230 1940 -200 {lab=Q}
N 1940 -200 1940 -170 {lab=Q}
N 1940 -200 1980 -200 {lab=Q}
N 1860 -360 1900 -360 {lab=sb}
N -200 -420 20 -420 {lab=VVDD}
N -200 20 20 20 {lab=VGNDV}
N 20 -420 260 -420 {lab=VVDD}
N 20 20 260 20 {lab=VGNDV}
N 440 -420 500 -420 {lab=VVDDX}
N 440 20 500 20 {lab=VGNDX}
N 500 -420 740 -420 {lab=VVDDX}
N 500 20 740 20 {lab=VGNDX}
N 920 -420 980 -420 {lab=VVDD}
N 920 20 980 20 {lab=VGNDV}
N 980 -420 1220 -420 {lab=VVDD}
N 980 20 1220 20 {lab=VGNDV}
N 1220 -420 1460 -420 {lab=VVDD}
N 1220 20 1460 20 {lab=VGNDV}
N 1460 -420 1700 -420 {lab=VVDD}
N 1460 20 1700 20 {lab=VGNDV}
N 1700 -420 1940 -420 {lab=VVDD}
N 1700 20 1940 20 {lab=VGNDV}
N -760 -580 -560 -580 {lab=VPWR}
N -560 -580 -400 -580 {lab=VPWR}
N -640 -420 -560 -420 {lab=VVDD}
N -560 -420 -400 -420 {lab=VVDD}
N -400 -420 -200 -420 {lab=VVDD}
N -640 20 -560 20 {lab=VGNDV}
N -560 20 -400 20 {lab=VGNDV}
N -400 20 -200 20 {lab=VGNDV}
N -760 180 -560 180 {lab=VGND}
N -560 180 -400 180 {lab=VGND}
N -560 -580 -560 -530 {lab=VPWR}
N -560 -470 -560 -420 {lab=VVDD}
N -560 -500 -540 -500 {lab=VPB}
N -640 -500 -600 -500 {lab=SLEEP}
N -400 -520 -400 -500 {lab=VVDD}
N -400 -500 -360 -500 {lab=VVDD}
N -400 -550 -380 -550 {lab=VNB}
N -480 -550 -440 -550 {lab=VPWR}
N -560 20 -560 70 {lab=VGNDV}
N -560 130 -560 180 {lab=VGND}
N -560 100 -540 100 {lab=VNB}
N -640 100 -600 100 {lab=SLEEPB}
N -400 100 -400 120 {lab=VGNDV}
N -400 100 -360 100 {lab=VGNDV}
N -400 150 -380 150 {lab=VPB}
N -480 150 -440 150 {lab=VGND}
N -1200 -580 -1120 -580 {lab=VPWR}
N -1120 -580 -1120 -530 {lab=VPWR}
N -1120 -470 -1120 -420 {lab=VVDDX}
N -1120 -420 -1040 -420 {lab=VVDDX}
N -1120 -500 -1100 -500 {lab=VPB}
N -1200 -500 -1160 -500 {lab=SLEEP}
N -1120 20 -1120 70 {lab=VGNDX}
N -1120 20 -1040 20 {lab=VGNDX}
N -1120 130 -1120 180 {lab=VGND}
N -1200 180 -1120 180 {lab=VGND}
N -1120 100 -1100 100 {lab=VNB}
N -1200 100 -1160 100 {lab=SLEEPB}
C {devices/ipin.sym} -60 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 420 -200 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -640 -500 0 0 {name=p3 lab=SLEEP}
C {devices/ipin.sym} -640 100 0 0 {name=p4 lab=SLEEPB}
C {devices/opin.sym} 1980 -200 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -760 -580 0 1 {name=p6 lab=VPWR}
C {devices/iopin.sym} -760 180 0 1 {name=p7 lab=VGND}
C {devices/iopin.sym} -760 -660 0 1 {name=p8 lab=VPB}
C {devices/iopin.sym} -760 260 0 1 {name=p9 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -360 0 0 {name=MP1A
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -260 0 0 {name=MP1B
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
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
C {devices/lab_pin.sym} 40 -360 0 1 {name=l1 lab=VPB}
C {devices/lab_pin.sym} 40 -260 0 1 {name=l2 lab=VPB}
C {devices/lab_pin.sym} 40 -140 0 1 {name=l3 lab=VNB}
C {devices/lab_pin.sym} 60 -310 0 1 {name=l4 lab=x1}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l6 lab=CLK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -360 0 0 {name=MP2A
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -260 0 0 {name=MP2B
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -140 0 0 {name=MN2B
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 0 {name=MN2A
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -360 0 1 {name=l7 lab=VPB}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l9 lab=VNB}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l10 lab=VNB}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l11 lab=x2}
C {devices/lab_pin.sym} 300 -90 0 1 {name=l12 lab=y2}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l14 lab=ckp}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l15 lab=ckb}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l16 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 480 -360 0 0 {name=MP3A
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 480 -260 0 0 {name=MP3B
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -140 0 0 {name=MN3B
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MN3A
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l17 lab=VPB}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l18 lab=VPB}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l19 lab=VNB}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l20 lab=VNB}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l21 lab=x3}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l22 lab=y3}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l23 lab=mb}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l24 lab=ckp}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l25 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 720 -260 0 0 {name=MP4
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=MN4
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -260 0 1 {name=l26 lab=VPB}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l27 lab=VNB}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l28 lab=mb}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l29 lab=m}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -360 0 0 {name=MP5A
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 -260 0 0 {name=MP5B
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -140 0 0 {name=MN5B
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -40 0 0 {name=MN5A
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l30 lab=VPB}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l31 lab=VPB}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l32 lab=VNB}
C {devices/lab_pin.sym} 1000 -40 0 1 {name=l33 lab=VNB}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l34 lab=x5}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l35 lab=y5}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l36 lab=m}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l37 lab=mb}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l39 lab=ckp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -360 0 0 {name=MP6A
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -260 0 0 {name=MP6B
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MN6B
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MN6A
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l40 lab=VPB}
C {devices/lab_pin.sym} 1240 -260 0 1 {name=l41 lab=VPB}
C {devices/lab_pin.sym} 1240 -140 0 1 {name=l42 lab=VNB}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l43 lab=VNB}
C {devices/lab_pin.sym} 1260 -310 0 1 {name=l44 lab=x6}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l45 lab=y6}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l46 lab=m}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l47 lab=sb}
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l48 lab=ckb}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l49 lab=ckp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 -360 0 0 {name=MP7A
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 -260 0 0 {name=MP7B
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -140 0 0 {name=MN7B
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -40 0 0 {name=MN7A
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -360 0 1 {name=l50 lab=VPB}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l51 lab=VPB}
C {devices/lab_pin.sym} 1480 -140 0 1 {name=l52 lab=VNB}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l53 lab=VNB}
C {devices/lab_pin.sym} 1500 -310 0 1 {name=l54 lab=x7}
C {devices/lab_pin.sym} 1500 -90 0 1 {name=l55 lab=y7}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l56 lab=sb}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l57 lab=s}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l58 lab=sb}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l59 lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 -360 0 0 {name=MP8A
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 -260 0 0 {name=MP8B
L=0.15
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -140 0 0 {name=MN8B
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -40 0 0 {name=MN8A
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -360 0 1 {name=l60 lab=VPB}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=l61 lab=VPB}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l62 lab=VNB}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l63 lab=VNB}
C {devices/lab_pin.sym} 1740 -310 0 1 {name=l64 lab=x8}
C {devices/lab_pin.sym} 1740 -90 0 1 {name=l65 lab=y8}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l66 lab=s}
C {devices/lab_pin.sym} 1740 -200 0 1 {name=l67 lab=sb}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=l68 lab=ckp}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=l69 lab=ckb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 -360 0 0 {name=MP9A
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 -260 0 0 {name=MP9B
L=0.15
W=0.9
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -140 0 0 {name=MN9
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -360 0 1 {name=l70 lab=VPB}
C {devices/lab_pin.sym} 1960 -260 0 1 {name=l71 lab=VPB}
C {devices/lab_pin.sym} 1960 -140 0 1 {name=l72 lab=VNB}
C {devices/lab_pin.sym} 1980 -310 0 1 {name=l73 lab=x9}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 1860 -360 0 0 {name=l75 lab=sb}
C {devices/lab_pin.sym} 440 -420 0 0 {name=l76 lab=VVDDX}
C {devices/lab_pin.sym} 440 20 0 0 {name=l77 lab=VGNDX}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l78 lab=VVDD}
C {devices/lab_pin.sym} 920 20 0 0 {name=l79 lab=VGNDV}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -580 -500 0 0 {name=P5
L=0.15
W=3.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -540 -500 0 1 {name=l80 lab=VPB}
C {devices/lab_pin.sym} -640 -420 0 0 {name=l81 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} -420 -550 2 1 {name=N6
L=0.42
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l82 lab=VNB}
C {devices/lab_pin.sym} -360 -500 0 1 {name=l83 lab=VVDD}
C {devices/lab_pin.sym} -480 -550 0 0 {name=l84 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} -580 100 0 0 {name=N5
L=0.5
W=2.9
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -540 100 0 1 {name=l85 lab=VNB}
C {devices/lab_pin.sym} -640 20 0 0 {name=l86 lab=VGNDV}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -420 150 0 0 {name=P6
L=0.45
W=0.45
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -380 150 0 1 {name=l87 lab=VPB}
C {devices/lab_pin.sym} -360 100 0 1 {name=l88 lab=VGNDV}
C {devices/lab_pin.sym} -480 150 0 0 {name=l89 lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1140 -500 0 0 {name=P5X
L=0.15
W=1.0
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -1100 -500 0 1 {name=l90 lab=VPB}
C {devices/lab_pin.sym} -1200 -500 0 0 {name=l91 lab=SLEEP}
C {devices/lab_pin.sym} -1200 -580 0 0 {name=l92 lab=VPWR}
C {devices/lab_pin.sym} -1040 -420 0 1 {name=l93 lab=VVDDX}
C {sky130_fd_pr/nfet_01v8.sym} -1140 100 0 0 {name=N5X
L=0.5
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1100 100 0 1 {name=l94 lab=VNB}
C {devices/lab_pin.sym} -1200 100 0 0 {name=l95 lab=SLEEPB}
C {devices/lab_pin.sym} -1200 180 0 0 {name=l96 lab=VGND}
C {devices/lab_pin.sym} -1040 20 0 1 {name=l97 lab=VGNDX}
