v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T node levels and RBL capacitance testbench} -840 -320 0 0 0.5 0.5 {}
T {supply, shared} -840 220 0 0 0.3 0.3 {}
T {v0, half-selected: QB forced high, WL and bitlines high} -300 -220 0 0 0.3 0.3 {}
T {v1, written: QB forced low, WL high, WBL low} 600 -220 0 0 0.3 0.3 {}
T {iread, read of '0': Q forced low, RWL high} 1500 -220 0 0 0.3 0.3 {}
T {vm, hold: Q swept, QB read} 2400 -220 0 0 0.3 0.3 {}
T {crbl, not read: Q forced high, ac on RBL} 3300 -220 0 0 0.3 0.3 {}
N -800 260 -800 290 {lab=VDD}
N -800 350 -800 380 {lab=GND}
N -700 260 -700 290 {lab=VSS}
N -700 350 -700 380 {lab=GND}
N -140 -40 -80 -40 {lab=WL_V0}
N -140 -20 -80 -20 {lab=RWL_V0}
N -140 0 -80 0 {lab=WBL_V0}
N -140 20 -80 20 {lab=WBLB_V0}
N -140 40 -80 40 {lab=RBL_V0}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
N 80 -20 140 -20 {lab=Q_V0}
N 80 0 140 0 {lab=QB_V0}
N 80 20 140 20 {lab=XL_V0}
N -300 260 -300 290 {lab=WL_V0}
N -300 350 -300 380 {lab=GND}
N -200 260 -200 290 {lab=RWL_V0}
N -200 350 -200 380 {lab=GND}
N -100 260 -100 290 {lab=WBL_V0}
N -100 350 -100 380 {lab=GND}
N 0 260 0 290 {lab=WBLB_V0}
N 0 350 0 380 {lab=GND}
N 100 260 100 290 {lab=RBL_V0}
N 100 350 100 380 {lab=GND}
N 260 260 260 290 {lab=QB_V0}
N 260 350 260 380 {lab=GND}
N 760 -40 820 -40 {lab=WL_V1}
N 760 -20 820 -20 {lab=RWL_V1}
N 760 0 820 0 {lab=WBL_V1}
N 760 20 820 20 {lab=WBLB_V1}
N 760 40 820 40 {lab=RBL_V1}
N 900 -140 900 -100 {lab=VDD}
N 900 100 900 140 {lab=VSS}
N 980 -20 1040 -20 {lab=Q_V1}
N 980 0 1040 0 {lab=QB_V1}
N 980 20 1040 20 {lab=XL_V1}
N 600 260 600 290 {lab=WL_V1}
N 600 350 600 380 {lab=GND}
N 700 260 700 290 {lab=RWL_V1}
N 700 350 700 380 {lab=GND}
N 800 260 800 290 {lab=WBL_V1}
N 800 350 800 380 {lab=GND}
N 900 260 900 290 {lab=WBLB_V1}
N 900 350 900 380 {lab=GND}
N 1000 260 1000 290 {lab=RBL_V1}
N 1000 350 1000 380 {lab=GND}
N 1160 260 1160 290 {lab=QB_V1}
N 1160 350 1160 380 {lab=GND}
N 1660 -40 1720 -40 {lab=WL_IREAD}
N 1660 -20 1720 -20 {lab=RWL_IREAD}
N 1660 0 1720 0 {lab=WBL_IREAD}
N 1660 20 1720 20 {lab=WBLB_IREAD}
N 1660 40 1720 40 {lab=RBL_IREAD}
N 1800 -140 1800 -100 {lab=VDD}
N 1800 100 1800 140 {lab=VSS}
N 1880 -20 1940 -20 {lab=Q_IREAD}
N 1880 0 1940 0 {lab=QB_IREAD}
N 1880 20 1940 20 {lab=XL_IREAD}
N 1500 260 1500 290 {lab=WL_IREAD}
N 1500 350 1500 380 {lab=GND}
N 1600 260 1600 290 {lab=RWL_IREAD}
N 1600 350 1600 380 {lab=GND}
N 1700 260 1700 290 {lab=WBL_IREAD}
N 1700 350 1700 380 {lab=GND}
N 1800 260 1800 290 {lab=WBLB_IREAD}
N 1800 350 1800 380 {lab=GND}
N 1900 260 1900 290 {lab=RBL_IREAD}
N 1900 350 1900 380 {lab=GND}
N 2060 260 2060 290 {lab=Q_IREAD}
N 2060 350 2060 380 {lab=GND}
N 2560 -40 2620 -40 {lab=WL_VM}
N 2560 -20 2620 -20 {lab=RWL_VM}
N 2560 0 2620 0 {lab=WBL_VM}
N 2560 20 2620 20 {lab=WBLB_VM}
N 2560 40 2620 40 {lab=RBL_VM}
N 2700 -140 2700 -100 {lab=VDD}
N 2700 100 2700 140 {lab=VSS}
N 2780 -20 2840 -20 {lab=Q_VM}
N 2780 0 2840 0 {lab=QB_VM}
N 2780 20 2840 20 {lab=XL_VM}
N 2400 260 2400 290 {lab=WL_VM}
N 2400 350 2400 380 {lab=GND}
N 2500 260 2500 290 {lab=RWL_VM}
N 2500 350 2500 380 {lab=GND}
N 2600 260 2600 290 {lab=WBL_VM}
N 2600 350 2600 380 {lab=GND}
N 2700 260 2700 290 {lab=WBLB_VM}
N 2700 350 2700 380 {lab=GND}
N 2800 260 2800 290 {lab=RBL_VM}
N 2800 350 2800 380 {lab=GND}
N 2960 260 2960 290 {lab=Q_VM}
N 2960 350 2960 380 {lab=GND}
N 3460 -40 3520 -40 {lab=WL_CRBL}
N 3460 -20 3520 -20 {lab=RWL_CRBL}
N 3460 0 3520 0 {lab=WBL_CRBL}
N 3460 20 3520 20 {lab=WBLB_CRBL}
N 3460 40 3520 40 {lab=RBL_CRBL}
N 3600 -140 3600 -100 {lab=VDD}
N 3600 100 3600 140 {lab=VSS}
N 3680 -20 3740 -20 {lab=Q_CRBL}
N 3680 0 3740 0 {lab=QB_CRBL}
N 3680 20 3740 20 {lab=XL_CRBL}
N 3300 260 3300 290 {lab=WL_CRBL}
N 3300 350 3300 380 {lab=GND}
N 3400 260 3400 290 {lab=RWL_CRBL}
N 3400 350 3400 380 {lab=GND}
N 3500 260 3500 290 {lab=WBL_CRBL}
N 3500 350 3500 380 {lab=GND}
N 3600 260 3600 290 {lab=WBLB_CRBL}
N 3600 350 3600 380 {lab=GND}
N 3700 260 3700 290 {lab=RBL_CRBL}
N 3700 350 3700 380 {lab=GND}
N 3860 260 3860 290 {lab=Q_CRBL}
N 3860 350 3860 380 {lab=GND}
C {devices/vsource.sym} -800 320 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -800 260 3 0 {name=p1 lab=VDD}
C {devices/gnd.sym} -800 380 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -700 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -700 260 3 0 {name=p2 lab=VSS}
C {devices/gnd.sym} -700 380 0 0 {name=l2 lab=GND}
C {ppn10t.sym} 0 0 0 0 {name=xv0}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p3 lab=WL_V0}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p4 lab=RWL_V0}
C {devices/lab_pin.sym} -140 0 0 0 {name=p5 lab=WBL_V0}
C {devices/lab_pin.sym} -140 20 0 0 {name=p6 lab=WBLB_V0}
C {devices/lab_pin.sym} -140 40 0 0 {name=p7 lab=RBL_V0}
C {devices/lab_pin.sym} 0 -140 3 0 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 0 140 1 0 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p10 lab=Q_V0}
C {devices/lab_pin.sym} 140 0 0 1 {name=p11 lab=QB_V0}
C {devices/lab_pin.sym} 140 20 0 1 {name=p12 lab=XL_V0}
C {devices/vsource.sym} -300 320 0 0 {name=Vwl_v0 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 260 3 0 {name=p13 lab=WL_V0}
C {devices/gnd.sym} -300 380 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -200 320 0 0 {name=Vrwl_v0 value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 260 3 0 {name=p14 lab=RWL_V0}
C {devices/gnd.sym} -200 380 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vwbl_v0 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -100 260 3 0 {name=p15 lab=WBL_V0}
C {devices/gnd.sym} -100 380 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=Vwblb_v0 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 260 3 0 {name=p16 lab=WBLB_V0}
C {devices/gnd.sym} 0 380 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 100 320 0 0 {name=Vrbl_v0 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 100 260 3 0 {name=p17 lab=RBL_V0}
C {devices/gnd.sym} 100 380 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} 260 320 0 0 {name=Vqb_v0 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 260 260 3 0 {name=p18 lab=QB_V0}
C {devices/gnd.sym} 260 380 0 0 {name=l8 lab=GND}
C {ppn10t.sym} 900 0 0 0 {name=xv1}
C {devices/lab_pin.sym} 760 -40 0 0 {name=p19 lab=WL_V1}
C {devices/lab_pin.sym} 760 -20 0 0 {name=p20 lab=RWL_V1}
C {devices/lab_pin.sym} 760 0 0 0 {name=p21 lab=WBL_V1}
C {devices/lab_pin.sym} 760 20 0 0 {name=p22 lab=WBLB_V1}
C {devices/lab_pin.sym} 760 40 0 0 {name=p23 lab=RBL_V1}
C {devices/lab_pin.sym} 900 -140 3 0 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 900 140 1 0 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 1040 -20 0 1 {name=p26 lab=Q_V1}
C {devices/lab_pin.sym} 1040 0 0 1 {name=p27 lab=QB_V1}
C {devices/lab_pin.sym} 1040 20 0 1 {name=p28 lab=XL_V1}
C {devices/vsource.sym} 600 320 0 0 {name=Vwl_v1 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 600 260 3 0 {name=p29 lab=WL_V1}
C {devices/gnd.sym} 600 380 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} 700 320 0 0 {name=Vrwl_v1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 700 260 3 0 {name=p30 lab=RWL_V1}
C {devices/gnd.sym} 700 380 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 800 320 0 0 {name=Vwbl_v1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 800 260 3 0 {name=p31 lab=WBL_V1}
C {devices/gnd.sym} 800 380 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 900 320 0 0 {name=Vwblb_v1 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 900 260 3 0 {name=p32 lab=WBLB_V1}
C {devices/gnd.sym} 900 380 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 1000 320 0 0 {name=Vrbl_v1 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1000 260 3 0 {name=p33 lab=RBL_V1}
C {devices/gnd.sym} 1000 380 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} 1160 320 0 0 {name=Vqb_v1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1160 260 3 0 {name=p34 lab=QB_V1}
C {devices/gnd.sym} 1160 380 0 0 {name=l14 lab=GND}
C {ppn10t.sym} 1800 0 0 0 {name=xiread}
C {devices/lab_pin.sym} 1660 -40 0 0 {name=p35 lab=WL_IREAD}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=p36 lab=RWL_IREAD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=p37 lab=WBL_IREAD}
C {devices/lab_pin.sym} 1660 20 0 0 {name=p38 lab=WBLB_IREAD}
C {devices/lab_pin.sym} 1660 40 0 0 {name=p39 lab=RBL_IREAD}
C {devices/lab_pin.sym} 1800 -140 3 0 {name=p40 lab=VDD}
C {devices/lab_pin.sym} 1800 140 1 0 {name=p41 lab=VSS}
C {devices/lab_pin.sym} 1940 -20 0 1 {name=p42 lab=Q_IREAD}
C {devices/lab_pin.sym} 1940 0 0 1 {name=p43 lab=QB_IREAD}
C {devices/lab_pin.sym} 1940 20 0 1 {name=p44 lab=XL_IREAD}
C {devices/vsource.sym} 1500 320 0 0 {name=Vwl_iread value=0 savecurrent=false}
C {devices/lab_pin.sym} 1500 260 3 0 {name=p45 lab=WL_IREAD}
C {devices/gnd.sym} 1500 380 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 1600 320 0 0 {name=Vrwl_iread value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1600 260 3 0 {name=p46 lab=RWL_IREAD}
C {devices/gnd.sym} 1600 380 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 1700 320 0 0 {name=Vwbl_iread value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1700 260 3 0 {name=p47 lab=WBL_IREAD}
C {devices/gnd.sym} 1700 380 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 1800 320 0 0 {name=Vwblb_iread value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1800 260 3 0 {name=p48 lab=WBLB_IREAD}
C {devices/gnd.sym} 1800 380 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} 1900 320 0 0 {name=Vrbl_iread value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1900 260 3 0 {name=p49 lab=RBL_IREAD}
C {devices/gnd.sym} 1900 380 0 0 {name=l19 lab=GND}
C {devices/vsource.sym} 2060 320 0 0 {name=Vq_iread value=0 savecurrent=false}
C {devices/lab_pin.sym} 2060 260 3 0 {name=p50 lab=Q_IREAD}
C {devices/gnd.sym} 2060 380 0 0 {name=l20 lab=GND}
C {ppn10t.sym} 2700 0 0 0 {name=xvm}
C {devices/lab_pin.sym} 2560 -40 0 0 {name=p51 lab=WL_VM}
C {devices/lab_pin.sym} 2560 -20 0 0 {name=p52 lab=RWL_VM}
C {devices/lab_pin.sym} 2560 0 0 0 {name=p53 lab=WBL_VM}
C {devices/lab_pin.sym} 2560 20 0 0 {name=p54 lab=WBLB_VM}
C {devices/lab_pin.sym} 2560 40 0 0 {name=p55 lab=RBL_VM}
C {devices/lab_pin.sym} 2700 -140 3 0 {name=p56 lab=VDD}
C {devices/lab_pin.sym} 2700 140 1 0 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 2840 -20 0 1 {name=p58 lab=Q_VM}
C {devices/lab_pin.sym} 2840 0 0 1 {name=p59 lab=QB_VM}
C {devices/lab_pin.sym} 2840 20 0 1 {name=p60 lab=XL_VM}
C {devices/vsource.sym} 2400 320 0 0 {name=Vwl_vm value=0 savecurrent=false}
C {devices/lab_pin.sym} 2400 260 3 0 {name=p61 lab=WL_VM}
C {devices/gnd.sym} 2400 380 0 0 {name=l21 lab=GND}
C {devices/vsource.sym} 2500 320 0 0 {name=Vrwl_vm value=0 savecurrent=false}
C {devices/lab_pin.sym} 2500 260 3 0 {name=p62 lab=RWL_VM}
C {devices/gnd.sym} 2500 380 0 0 {name=l22 lab=GND}
C {devices/vsource.sym} 2600 320 0 0 {name=Vwbl_vm value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 2600 260 3 0 {name=p63 lab=WBL_VM}
C {devices/gnd.sym} 2600 380 0 0 {name=l23 lab=GND}
C {devices/vsource.sym} 2700 320 0 0 {name=Vwblb_vm value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 2700 260 3 0 {name=p64 lab=WBLB_VM}
C {devices/gnd.sym} 2700 380 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} 2800 320 0 0 {name=Vrbl_vm value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 2800 260 3 0 {name=p65 lab=RBL_VM}
C {devices/gnd.sym} 2800 380 0 0 {name=l25 lab=GND}
C {devices/vsource.sym} 2960 320 0 0 {name=Vq_vm value=0 savecurrent=false}
C {devices/lab_pin.sym} 2960 260 3 0 {name=p66 lab=Q_VM}
C {devices/gnd.sym} 2960 380 0 0 {name=l26 lab=GND}
C {ppn10t.sym} 3600 0 0 0 {name=xcrbl}
C {devices/lab_pin.sym} 3460 -40 0 0 {name=p67 lab=WL_CRBL}
C {devices/lab_pin.sym} 3460 -20 0 0 {name=p68 lab=RWL_CRBL}
C {devices/lab_pin.sym} 3460 0 0 0 {name=p69 lab=WBL_CRBL}
C {devices/lab_pin.sym} 3460 20 0 0 {name=p70 lab=WBLB_CRBL}
C {devices/lab_pin.sym} 3460 40 0 0 {name=p71 lab=RBL_CRBL}
C {devices/lab_pin.sym} 3600 -140 3 0 {name=p72 lab=VDD}
C {devices/lab_pin.sym} 3600 140 1 0 {name=p73 lab=VSS}
C {devices/lab_pin.sym} 3740 -20 0 1 {name=p74 lab=Q_CRBL}
C {devices/lab_pin.sym} 3740 0 0 1 {name=p75 lab=QB_CRBL}
C {devices/lab_pin.sym} 3740 20 0 1 {name=p76 lab=XL_CRBL}
C {devices/vsource.sym} 3300 320 0 0 {name=Vwl_crbl value=0 savecurrent=false}
C {devices/lab_pin.sym} 3300 260 3 0 {name=p77 lab=WL_CRBL}
C {devices/gnd.sym} 3300 380 0 0 {name=l27 lab=GND}
C {devices/vsource.sym} 3400 320 0 0 {name=Vrwl_crbl value=0 savecurrent=false}
C {devices/lab_pin.sym} 3400 260 3 0 {name=p78 lab=RWL_CRBL}
C {devices/gnd.sym} 3400 380 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} 3500 320 0 0 {name=Vwbl_crbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 3500 260 3 0 {name=p79 lab=WBL_CRBL}
C {devices/gnd.sym} 3500 380 0 0 {name=l29 lab=GND}
C {devices/vsource.sym} 3600 320 0 0 {name=Vwblb_crbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 3600 260 3 0 {name=p80 lab=WBLB_CRBL}
C {devices/gnd.sym} 3600 380 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} 3700 320 0 0 {name=Vrbl_crbl value="dc \{vdd\} ac 1" savecurrent=false}
C {devices/lab_pin.sym} 3700 260 3 0 {name=p81 lab=RBL_CRBL}
C {devices/gnd.sym} 3700 380 0 0 {name=l31 lab=GND}
C {devices/vsource.sym} 3860 320 0 0 {name=Vq_crbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 3860 260 3 0 {name=p82 lab=Q_CRBL}
C {devices/gnd.sym} 3860 380 0 0 {name=l32 lab=GND}
C {devices/code_shown.sym} -840 460 0 0 {name=control
only_toplevel=true
value="
.control
set num_threads=1
set supply = $&@vsupply[dc]

* levels of the forced instances
* The source current is taken into its plus terminal, so the current delivered
* into RBL is its negative.
op
let v0 = 1000 * v(q_v0)
let v1 = 1000 * v(q_v1)
let iread = -1e6 * i(vrbl_iread)
let vxl = 1000 * v(xl_iread)
print v0 v1 iread vxl

* switching point, Q swept
dc vq_vm 0 $supply 1e-3
let q_mv = 1000 * v(q_vm)
meas dc vm find q_mv when v(qb_vm)=v(q_vm) cross=1

* RBL capacitance at 1 MHz
* The source current is -j w C, so its imaginary part is taken as a magnitude.
ac lin 1 1meg 1meg
let crbl = 1e15 * abs(imag(i(vrbl_crbl))) / (2 * pi * real(frequency))
print crbl
.endc
"}
