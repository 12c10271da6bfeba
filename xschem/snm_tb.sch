v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T static noise margin testbench} -640 -260 0 0 0.5 0.5 {}
T {supply and lines} -640 220 0 0 0.3 0.3 {}
T {forcing, one side at a time} 160 80 0 0 0.3 0.3 {}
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
N 200 140 200 170 {lab=Q}
N 200 230 200 260 {lab=QDRIVE}
N 200 260 200 290 {lab=QDRIVE}
N 200 350 200 380 {lab=GND}
N 340 140 340 170 {lab=QB}
N 340 230 340 260 {lab=QBDRIVE}
N 340 260 340 290 {lab=QBDRIVE}
N 340 350 340 380 {lab=GND}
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
C {devices/vsource.sym} -400 320 0 0 {name=Vwl value=0 savecurrent=false}
C {devices/vsource.sym} -300 320 0 0 {name=Vrwl value=0 savecurrent=false}
C {devices/vsource.sym} -200 320 0 0 {name=Vwbl value=\{vdd\} savecurrent=false}
C {devices/vsource.sym} -100 320 0 0 {name=Vwblb value=\{vdd\} savecurrent=false}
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
C {devices/res.sym} 200 200 0 0 {name=Rq
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/res.sym} 340 200 0 0 {name=Rqb
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/vsource.sym} 200 320 0 0 {name=Vq value=0 savecurrent=false}
C {devices/vsource.sym} 340 320 0 0 {name=Vqb value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 140 3 0 {name=p18 lab=Q}
C {devices/lab_pin.sym} 340 140 3 0 {name=p19 lab=QB}
C {devices/lab_wire.sym} 200 260 0 1 {name=p20 lab=QDRIVE}
C {devices/lab_wire.sym} 340 260 0 1 {name=p21 lab=QBDRIVE}
C {devices/gnd.sym} 200 380 0 0 {name=l8 lab=GND}
C {devices/gnd.sym} 340 380 0 0 {name=l9 lab=GND}
C {devices/code_shown.sym} -640 460 0 0 {name=control
only_toplevel=true
value="
* curve tolerances, read by habsize/snm.tcl
.option reltol=1e-5 vntol=1e-6

.control
set num_threads=1

* Each curve file holds the sweep once, then the read node.
set wr_singlescale

* Rq and Rqb switch their sources between forcing (1 mOhm) and released (1 TOhm),
* so both halves of each butterfly are taken from the one instance.

* 1.2 V, the corner's own supply
* The curve files are named by supply, so a run from any other supply stops here.
set supply = $&@vsupply[dc]
if abs($supply - 1.2) > 1e-6
  echo snm bench: the run starts at $supply V and not at 1.2 V
  quit 3
end

* hold
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_hold_1v2_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_hold_1v2_qb.txt v(q)
alter rqb = 1e12

* read
alter vrwl dc = $supply
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_read_1v2_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_read_1v2_qb.txt v(q)
alter rqb = 1e12
alter vrwl dc = 0

* write
alter vwl dc = $supply
alter vwbl dc = 0
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_write_1v2_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_write_1v2_qb.txt v(q)

* 0.9 V
* reset drops every alter, so the lines and resistors are back in hold.
alterparam vdd=0.9
reset
set supply = $&@vsupply[dc]

* hold
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_hold_0v9_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_hold_0v9_qb.txt v(q)
alter rqb = 1e12

* read
alter vrwl dc = $supply
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_read_0v9_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_read_0v9_qb.txt v(q)
alter rqb = 1e12
alter vrwl dc = 0

* write
alter vwl dc = $supply
alter vwbl dc = 0
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_write_0v9_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_write_0v9_qb.txt v(q)

* 0.6 V, hold only
alterparam vdd=0.6
reset
set supply = $&@vsupply[dc]
alter rq = 1e-3
dc vq 0 $supply 1e-3
wrdata snm_hold_0v6_q.txt v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vqb 0 $supply 1e-3
wrdata snm_hold_0v6_qb.txt v(q)
.endc
"}
