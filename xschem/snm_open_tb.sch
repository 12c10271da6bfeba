v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T open-loop SNM testbench, both methods on one instance} -640 -260 0 0 0.5 0.5 {}
T {supply and lines} -640 220 0 0 0.3 0.3 {}
T {loop: closed through the noise sources (1 mOhm) or driven (1 TOhm released)} -640 500 0 0 0.3 0.3 {}
T {noise and set} 360 500 0 0 0.3 0.3 {}
C {ppn10t_open.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -40 0 0 {name=p1 lab=WL}
C {devices/lab_pin.sym} -80 -20 0 0 {name=p2 lab=RWL}
C {devices/lab_pin.sym} -80 0 0 0 {name=p3 lab=WBL}
C {devices/lab_pin.sym} -80 20 0 0 {name=p4 lab=WBLB}
C {devices/lab_pin.sym} -80 40 0 0 {name=p5 lab=RBL}
C {devices/lab_pin.sym} 0 -100 3 0 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 0 100 1 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 80 -20 0 1 {name=p8 lab=Q}
C {devices/lab_pin.sym} 80 0 0 1 {name=p9 lab=QB}
C {devices/lab_pin.sym} 80 20 0 1 {name=p10 lab=XL}
C {devices/lab_pin.sym} 80 40 0 1 {name=p11 lab=QG}
C {devices/lab_pin.sym} 80 60 0 1 {name=p12 lab=QBG}
C {devices/vsource.sym} -600 320 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 290 3 0 {name=p13 lab=VDD}
C {devices/lab_pin.sym} -600 350 1 0 {name=p14 lab=GND}
C {devices/vsource.sym} -500 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 290 3 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} -500 350 1 0 {name=p16 lab=GND}
C {devices/vsource.sym} -400 320 0 0 {name=Vwl value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 290 3 0 {name=p17 lab=WL}
C {devices/lab_pin.sym} -400 350 1 0 {name=p18 lab=GND}
C {devices/vsource.sym} -300 320 0 0 {name=Vrwl value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 290 3 0 {name=p19 lab=RWL}
C {devices/lab_pin.sym} -300 350 1 0 {name=p20 lab=GND}
C {devices/vsource.sym} -200 320 0 0 {name=Vwbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 290 3 0 {name=p21 lab=WBL}
C {devices/lab_pin.sym} -200 350 1 0 {name=p22 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vwblb value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -100 290 3 0 {name=p23 lab=WBLB}
C {devices/lab_pin.sym} -100 350 1 0 {name=p24 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=Vrbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 290 3 0 {name=p25 lab=RBL}
C {devices/lab_pin.sym} 0 350 1 0 {name=p26 lab=GND}
C {devices/res.sym} -600 600 0 0 {name=Rlc
value=1e-3
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} -600 570 3 0 {name=p27 lab=QGN}
C {devices/lab_pin.sym} -600 630 1 0 {name=p28 lab=QG}
C {devices/res.sym} -500 600 0 0 {name=Rrc
value=1e-3
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} -500 570 3 0 {name=p29 lab=QBGN}
C {devices/lab_pin.sym} -500 630 1 0 {name=p30 lab=QBG}
C {devices/res.sym} -400 600 0 0 {name=Rld
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} -400 570 3 0 {name=p31 lab=QG}
C {devices/lab_pin.sym} -400 630 1 0 {name=p32 lab=QGD}
C {devices/vsource.sym} -400 720 0 0 {name=Vgd value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 690 3 0 {name=p33 lab=QGD}
C {devices/lab_pin.sym} -400 750 1 0 {name=p34 lab=GND}
C {devices/res.sym} -300 600 0 0 {name=Rrd
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} -300 570 3 0 {name=p35 lab=QBG}
C {devices/lab_pin.sym} -300 630 1 0 {name=p36 lab=QBGD}
C {devices/vsource.sym} -300 720 0 0 {name=Vgbd value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 690 3 0 {name=p37 lab=QBGD}
C {devices/lab_pin.sym} -300 750 1 0 {name=p38 lab=GND}
C {devices/vsource.sym} 400 600 0 0 {name=Vs value="pwl(0 -1.3 260u 1.3)" savecurrent=false}
C {devices/lab_pin.sym} 400 570 3 0 {name=p39 lab=S}
C {devices/lab_pin.sym} 400 630 1 0 {name=p40 lab=GND}
C {devices/bsource.sym} 520 600 0 0 {name=Bnl VAR=V FUNC="v(s)" m=1}
C {devices/lab_pin.sym} 520 570 3 0 {name=p41 lab=Q}
C {devices/lab_pin.sym} 520 630 1 0 {name=p42 lab=QGN}
C {devices/bsource.sym} 640 600 0 0 {name=Bnr VAR=V FUNC="v(s)" m=1}
C {devices/lab_pin.sym} 640 570 3 0 {name=p43 lab=QBGN}
C {devices/lab_pin.sym} 640 630 1 0 {name=p44 lab=QB}
C {devices/bsource.sym} 760 600 0 0 {name=Bset VAR=I FUNC="10*max(-v(s)-v(vdd)-0.05,0)*(v(q)-v(vdd))+10*max(v(s)-v(vdd)-0.05,0)*v(q)" m=1}
C {devices/lab_pin.sym} 760 570 3 0 {name=p45 lab=Q}
C {devices/lab_pin.sym} 760 630 1 0 {name=p46 lab=GND}
C {devices/code_shown.sym} -640 820 0 0 {name=control
only_toplevel=true
value="
* curve tolerances, read by habsize/snm.tcl
.option reltol=1e-5 vntol=1e-6

.control
set num_threads=1

* Each noise file holds time, noise, Q and QB. Each curve file holds the
* driven inverter input, then its output.
set wr_singlescale

* Bnl and Bnr put the same noise v(s) into both loop halves, against the
* state '1' when positive. Beyond VDD+50 mV of noise, Bset forces Q to the
* state that the ramp starts from, so the cell settles before the measured range.
* The noise is a slow ramp read every 1 mV, not a dc sweep, because in the
* kit's HSPICE mode ngspice solves each dc point afresh and may land on
* either state of a bistable cell.
set supply = $&@vsupply[dc]
let top = $supply + 0.1
let bottom = -top
let tend = 2 * top * 1e-4

* hold
alter @vs[pwl] = [ 0 $&bottom $&tend $&top ]
tran 100n $&tend 0 100n
linearize v(s) v(q) v(qb)
wrdata noise_hold_up.txt v(s) v(q) v(qb)
alter @vs[pwl] = [ 0 $&top $&tend $&bottom ]
tran 100n $&tend 0 100n
linearize v(s) v(q) v(qb)
wrdata noise_hold_down.txt v(s) v(q) v(qb)
alter @vs[pwl] = [ 0 0 $&tend 0 ]
alter rlc = 1e12
alter rld = 1e-3
dc vgd 0 $supply 1e-3
wrdata open_hold_q.txt v(qb)
alter rld = 1e12
alter rlc = 1e-3
alter rrc = 1e12
alter rrd = 1e-3
dc vgbd 0 $supply 1e-3
wrdata open_hold_qb.txt v(q)
alter rrd = 1e12
alter rrc = 1e-3

* read
alter vrwl dc = $supply
alter @vs[pwl] = [ 0 $&bottom $&tend $&top ]
tran 100n $&tend 0 100n
linearize v(s) v(q) v(qb)
wrdata noise_read_up.txt v(s) v(q) v(qb)
alter @vs[pwl] = [ 0 $&top $&tend $&bottom ]
tran 100n $&tend 0 100n
linearize v(s) v(q) v(qb)
wrdata noise_read_down.txt v(s) v(q) v(qb)
alter @vs[pwl] = [ 0 0 $&tend 0 ]
alter rlc = 1e12
alter rld = 1e-3
dc vgd 0 $supply 1e-3
wrdata open_read_q.txt v(qb)
alter rld = 1e12
alter rlc = 1e-3
alter rrc = 1e12
alter rrd = 1e-3
dc vgbd 0 $supply 1e-3
wrdata open_read_qb.txt v(q)
alter rrd = 1e12
alter rrc = 1e-3
alter vrwl dc = 0

* write '0' into a held '1'
alter vwl dc = $supply
alter vwbl dc = 0
alter @vs[pwl] = [ 0 $&bottom $&tend $&top ]
tran 100n $&tend 0 100n
linearize v(s) v(q) v(qb)
wrdata noise_write_up.txt v(s) v(q) v(qb)
alter @vs[pwl] = [ 0 $&top $&tend $&bottom ]
tran 100n $&tend 0 100n
linearize v(s) v(q) v(qb)
wrdata noise_write_down.txt v(s) v(q) v(qb)
alter @vs[pwl] = [ 0 0 $&tend 0 ]
alter rlc = 1e12
alter rld = 1e-3
dc vgd 0 $supply 1e-3
wrdata open_write_q.txt v(qb)
alter rld = 1e12
alter rlc = 1e-3
alter rrc = 1e12
alter rrd = 1e-3
dc vgbd 0 $supply 1e-3
wrdata open_write_qb.txt v(q)
.endc
"}
