v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SLEEPB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
T {A} -55 -27.5 0 0 0.2 0.2 {}
T {SLEEPB} -55 12.5 0 0 0.2 0.2 {}
T {Y} 55 -7.5 0 1 0.2 0.2 {}
T {VPWR} -20 -55 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 45 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 45 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -80 0 1 0.2 0.2 {}
