v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
L 4 20 -100 20 -80 {}
L 4 20 80 20 100 {}
L 4 -60 -30 -50 -20 {}
L 4 -60 -10 -50 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SLEEP dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=SLEEPB dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
T {CLK} -45 -27.5 0 0 0.2 0.2 {}
T {D} -55 -67.5 0 0 0.2 0.2 {}
T {SLEEP} -55 12.5 0 0 0.2 0.2 {}
T {SLEEPB} -55 52.5 0 0 0.2 0.2 {}
T {Q} 55 -67.5 0 1 0.2 0.2 {}
T {VPWR} -20 -75 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -75 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 65 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 65 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -100 0 1 0.2 0.2 {}
