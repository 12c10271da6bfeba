v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T hold leakage testbench} -640 -260 0 0 0.5 0.5 {}
T {supply and lines} -640 220 0 0 0.3 0.3 {}
N -140 -40 -80 -40 {lab=WL}
N -140 -20 -80 -20 {lab=RWL}
N -140 0 -80 0 {lab=WBL}
N -140 20 -80 20 {lab=WBLB}
N -140 40 -80 40 {lab=RBL}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
N 80 -20 140 -20 {lab=Q}
N 80 0 140 0 {lab=QB}
N 80 20 140 20 {lab=XL}
N -600 260 -600 290 {lab=VDD}
N -500 260 -500 290 {lab=VSS}
N -400 260 -400 290 {lab=WL}
N -300 260 -300 290 {lab=RWL}
N -200 260 -200 290 {lab=WBL}
N -100 260 -100 290 {lab=WBLB}
N 0 260 0 290 {lab=RBL}
N -600 350 -600 380 {lab=GND}
N -500 350 -500 380 {lab=GND}
N -400 350 -400 380 {lab=GND}
N -300 350 -300 380 {lab=GND}
N -200 350 -200 380 {lab=GND}
N -100 350 -100 380 {lab=GND}
N 0 350 0 380 {lab=GND}
C {ppn10t.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p1 lab=WL}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p2 lab=RWL}
C {devices/lab_pin.sym} -140 0 0 0 {name=p3 lab=WBL}
C {devices/lab_pin.sym} -140 20 0 0 {name=p4 lab=WBLB}
C {devices/lab_pin.sym} -140 40 0 0 {name=p5 lab=RBL}
C {devices/lab_pin.sym} 0 -140 3 0 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 0 140 1 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p8 lab=Q}
C {devices/lab_pin.sym} 140 0 0 1 {name=p9 lab=QB}
C {devices/lab_pin.sym} 140 20 0 1 {name=p10 lab=XL}
C {devices/vsource.sym} -600 320 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/vsource.sym} -500 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/vsource.sym} -400 320 0 0 {name=Vwl value="pwl(0 0 1n 0 1.1n \{vdd\} 3n \{vdd\} 3.1n 0 60.001u 0 60.0011u \{vdd\} 60.003u \{vdd\} 60.0031u 0)" savecurrent=false}
C {devices/vsource.sym} -300 320 0 0 {name=Vrwl value=0 savecurrent=false}
C {devices/vsource.sym} -200 320 0 0 {name=Vwbl value="pwl(0 0 4n 0 4.1n \{vdd\})" savecurrent=false}
C {devices/vsource.sym} -100 320 0 0 {name=Vwblb value="pwl(0 \{vdd\} 60u \{vdd\} 60.0001u 0 60.004u 0 60.0041u \{vdd\})" savecurrent=false}
C {devices/vsource.sym} 0 320 0 0 {name=Vrbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 260 3 0 {name=p11 lab=VDD}
C {devices/lab_pin.sym} -500 260 3 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} -400 260 3 0 {name=p13 lab=WL}
C {devices/lab_pin.sym} -300 260 3 0 {name=p14 lab=RWL}
C {devices/lab_pin.sym} -200 260 3 0 {name=p15 lab=WBL}
C {devices/lab_pin.sym} -100 260 3 0 {name=p16 lab=WBLB}
C {devices/lab_pin.sym} 0 260 3 0 {name=p17 lab=RBL}
C {devices/gnd.sym} -600 380 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -500 380 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} -400 380 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} -300 380 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} -200 380 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} -100 380 0 0 {name=l6 lab=GND}
C {devices/gnd.sym} 0 380 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} -640 460 0 0 {name=control
only_toplevel=true
value="
* Gear integration, because the trapezoidal rule rings by tens of nA on the
* source currents, and 1 fS of gmin, because the default 1 pS across each
* junction adds about 1 pA a junction at 1.2 V.
.option method=gear gmin=1e-15

* The nodeset starts the cell at '1', so the first write flips it.
.nodeset v(Q)=\{vdd\} v(QB)=0

.control
set num_threads=1

* write '0', hold to 60 us, write '1', hold to 120 us
tran 1n 120u
let ileak = -1e12 * (i(vsupply) + i(vwbl) + i(vwblb) + i(vrbl))

* States and currents for the post script, 10 us apart at the end of each
* hold. After a write the node X of the inverter whose input rose settles in
* subthreshold, and the C dV/dt that it draws from VDD takes about 60 us to
* fall within 0.1% of the held current at sf and 25 C.
meas tran q_0 find v(q) at=60u > leak.txt
meas tran qb_0 find v(qb) at=60u >> leak.txt
meas tran early_0 find ileak at=50u >> leak.txt
meas tran ileak_0 find ileak at=60u >> leak.txt
meas tran q_1 find v(q) at=120u >> leak.txt
meas tran qb_1 find v(qb) at=120u >> leak.txt
meas tran early_1 find ileak at=110u >> leak.txt
meas tran ileak_1 find ileak at=120u >> leak.txt
.endc
"}
