v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=ppn10t_px_vss"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WL dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RWL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=WBL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WBLB dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=RBL dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=QB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=XL dir=inout}
T {WL} -55 -46 0 0 0.2 0.2 {}
T {RWL} -55 -26 0 0 0.2 0.2 {}
T {WBL} -55 -6 0 0 0.2 0.2 {}
T {WBLB} -55 14 0 0 0.2 0.2 {}
T {RBL} -55 34 0 0 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {Q} 55 -26 0 1 0.2 0.2 {}
T {QB} 55 -6 0 1 0.2 0.2 {}
T {XL} 55 14 0 1 0.2 0.2 {}
T {@cell} 8 84 0 0 0.25 0.25 {}
T {@name} 8 -100 0 0 0.25 0.25 {}
