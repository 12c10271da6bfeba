v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T bitcell} -860 -340 0 0 0.5 0.5 {}
T {read stack} -650 150 0 0 0.3 0.3 {}
T {write access} -430 170 0 0 0.3 0.3 {}
T {write access} 310 170 0 0 0.3 0.3 {}
N -180 -200 0 -200 {lab=VDD}
N 0 -200 180 -200 {lab=VDD}
N -180 -200 -180 -170 {lab=VDD}
N 180 -200 180 -170 {lab=VDD}
N -180 140 0 140 {lab=VSS}
N 0 140 180 140 {lab=VSS}
N -180 110 -180 140 {lab=VSS}
N 180 110 180 140 {lab=VSS}
N -180 -110 -180 -100 {lab=XL}
N -180 -100 -180 -90 {lab=XL}
N -270 -100 -180 -100 {lab=XL}
N 180 -110 180 -100 {lab=XR}
N 180 -100 180 -90 {lab=XR}
N 180 -100 270 -100 {lab=XR}
N -180 -30 -180 20 {lab=QB}
N -180 20 -180 50 {lab=QB}
N 180 -30 180 -20 {lab=Q}
N 180 -20 180 50 {lab=Q}
N -270 -140 -180 -140 {lab=VDD}
N -270 -60 -180 -60 {lab=VDD}
N -270 80 -180 80 {lab=VSS}
N 180 -140 270 -140 {lab=VDD}
N 180 -60 270 -60 {lab=VDD}
N 180 80 270 80 {lab=VSS}
N -140 -60 -100 -60 {lab=VSS}
N 100 -60 140 -60 {lab=VSS}
N -140 -140 -40 -140 {lab=Q}
N -40 -140 -40 -20 {lab=Q}
N -40 -20 -40 80 {lab=Q}
N -140 80 -40 80 {lab=Q}
N 40 -140 140 -140 {lab=QB}
N 40 -140 40 20 {lab=QB}
N 40 20 40 80 {lab=QB}
N 40 80 140 80 {lab=QB}
N -40 -20 180 -20 {lab=Q}
N -180 20 40 20 {lab=QB}
N -330 20 -180 20 {lab=QB}
N 180 -20 330 -20 {lab=Q}
N -360 20 -360 110 {lab=VSS}
N 360 -20 360 70 {lab=VSS}
N -360 -40 -360 -20 {lab=WL}
N 360 -80 360 -60 {lab=WL}
N -420 20 -390 20 {lab=WBLB}
N -420 -220 -420 20 {lab=WBLB}
N 390 -20 420 -20 {lab=WBL}
N 420 -220 420 -20 {lab=WBL}
N -580 -220 -580 -90 {lab=RBL}
N -580 -30 -580 -10 {lab=RM}
N -580 -10 -580 10 {lab=RM}
N -580 -10 -490 -10 {lab=RM}
N -580 -60 -490 -60 {lab=VSS}
N -580 40 -490 40 {lab=VSS}
N -580 70 -580 100 {lab=VSS}
N -650 -60 -620 -60 {lab=RWL}
N -650 40 -620 40 {lab=XL}
C {devices/ipin.sym} -820 -250 0 0 {name=p1 lab=WL}
C {devices/ipin.sym} -820 -220 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -840 -180 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -840 -150 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -840 -120 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -840 -90 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -840 -60 0 0 {name=p7 lab=VSS}
C {devices/iopin.sym} -840 -20 0 0 {name=p8 lab=Q}
C {devices/iopin.sym} -840 10 0 0 {name=p9 lab=QB}
C {devices/iopin.sym} -840 40 0 0 {name=p10 lab=XL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -140 0 1 {name=PUL
W=wpu
L=lpu
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -60 0 1 {name=PXL
W=wpx
L=lpx
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 80 0 1 {name=PDL
W=wpd
L=lpd
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -140 0 0 {name=PUR
W=wpu
L=lpu
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -60 0 0 {name=PXR
W=wpx
L=lpx
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 80 0 0 {name=PDR
W=wpd
L=lpd
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 0 3 1 {name=PGR
W=wpg
L=lpg
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -40 1 0 {name=PGL
W=wpg
L=lpg
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -600 -60 0 0 {name=RA
W=wra
L=lra
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -600 40 0 0 {name=RD
W=wrd
L=lrd
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 0 -200 0 0 {name=p11 lab=VDD}
C {devices/lab_wire.sym} 0 140 0 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} -270 -140 0 0 {name=p13 lab=VDD}
C {devices/lab_pin.sym} -270 -60 0 0 {name=p14 lab=VDD}
C {devices/lab_pin.sym} -270 80 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 270 -140 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 270 -60 0 1 {name=p17 lab=VDD}
C {devices/lab_pin.sym} 270 80 0 1 {name=p18 lab=VSS}
C {devices/lab_pin.sym} -270 -100 0 0 {name=p19 lab=XL}
C {devices/lab_pin.sym} 270 -100 0 1 {name=p20 lab=XR}
C {devices/lab_pin.sym} -100 -60 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 100 -60 0 0 {name=p22 lab=VSS}
C {devices/lab_wire.sym} -80 20 0 0 {name=p23 lab=QB}
C {devices/lab_wire.sym} 120 -20 0 0 {name=p24 lab=Q}
C {devices/lab_pin.sym} -360 110 0 0 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 360 70 0 1 {name=p26 lab=VSS}
C {devices/lab_pin.sym} -360 -40 0 0 {name=p27 lab=WL}
C {devices/lab_pin.sym} 360 -80 0 1 {name=p28 lab=WL}
C {devices/lab_pin.sym} -420 -220 0 0 {name=p29 lab=WBLB}
C {devices/lab_pin.sym} 420 -220 0 1 {name=p30 lab=WBL}
C {devices/lab_pin.sym} -580 -220 0 0 {name=p31 lab=RBL}
C {devices/lab_pin.sym} -490 -10 0 1 {name=p32 lab=RM}
C {devices/lab_pin.sym} -490 -60 0 1 {name=p33 lab=VSS}
C {devices/lab_pin.sym} -490 40 0 1 {name=p34 lab=VSS}
C {devices/lab_pin.sym} -580 100 0 0 {name=p35 lab=VSS}
C {devices/lab_pin.sym} -650 -60 0 0 {name=p36 lab=RWL}
C {devices/lab_pin.sym} -650 40 0 0 {name=p37 lab=XL}
