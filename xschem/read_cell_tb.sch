v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T read of '0' on a loaded RBL} -640 -260 0 0 0.5 0.5 {}
T {supply and lines} -640 220 0 0 0.3 0.3 {}
T {write '0' from 1 ns to 3 ns, precharge released at 3.9 ns} -640 420 0 0 0.3 0.3 {}
T {RWL rises at 4 ns with a 5 ps edge} -640 450 0 0 0.3 0.3 {}
T {RBL precharge and load} 160 220 0 0 0.3 0.3 {}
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
N -600 350 -600 380 {lab=GND}
N -500 260 -500 290 {lab=VSS}
N -500 350 -500 380 {lab=GND}
N -400 260 -400 290 {lab=WL}
N -400 350 -400 380 {lab=GND}
N -300 260 -300 290 {lab=WBL}
N -300 350 -300 380 {lab=GND}
N -200 260 -200 290 {lab=WBLB}
N -200 350 -200 380 {lab=GND}
N -100 260 -100 290 {lab=PRE}
N -100 350 -100 380 {lab=GND}
N 0 260 0 290 {lab=RWL}
N 0 350 0 380 {lab=GND}
N 300 260 300 290 {lab=VDD}
N 300 350 300 380 {lab=RBL}
N 420 260 420 290 {lab=RBL}
N 420 350 420 380 {lab=GND}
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
C {devices/lab_pin.sym} -600 260 3 0 {name=p11 lab=VDD}
C {devices/gnd.sym} -600 380 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -500 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 260 3 0 {name=p12 lab=VSS}
C {devices/gnd.sym} -500 380 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -400 320 0 0 {name=Vwl value="pwl(0 0 1n 0 1.1n \{vdd\} 3n \{vdd\} 3.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} -400 260 3 0 {name=p13 lab=WL}
C {devices/gnd.sym} -400 380 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -300 320 0 0 {name=Vwbl value="pwl(0 \{vdd\} 0.5n \{vdd\} 0.6n 0 3.5n 0 3.6n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -300 260 3 0 {name=p14 lab=WBL}
C {devices/gnd.sym} -300 380 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -200 320 0 0 {name=Vwblb value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 260 3 0 {name=p15 lab=WBLB}
C {devices/gnd.sym} -200 380 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vpre value="pwl(0 \{vdd\} 3.8n \{vdd\} 3.9n 0)" savecurrent=false}
C {devices/lab_pin.sym} -100 260 3 0 {name=p16 lab=PRE}
C {devices/gnd.sym} -100 380 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=Vrwl value="pwl(0 0 4n 0 4.005n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 260 3 0 {name=p17 lab=RWL}
C {devices/gnd.sym} 0 380 0 0 {name=l7 lab=GND}
C {devices/switch_ngspice.sym} 300 320 0 0 {name=spre model=precharge
device_model="
.model precharge sw vt=0.3 vh=0.1 ron=10 roff=1e12"}
C {devices/lab_pin.sym} 300 260 3 0 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 300 380 1 0 {name=p19 lab=RBL}
C {devices/lab_pin.sym} 260 320 0 0 {name=p20 lab=PRE}
C {devices/lab_pin.sym} 260 340 0 0 {name=p21 lab=GND}
C {devices/capa.sym} 420 320 0 0 {name=cload
m=1
value=\{cload\}
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 260 3 0 {name=p22 lab=RBL}
C {devices/gnd.sym} 420 380 0 0 {name=l8 lab=GND}
C {devices/code_shown.sym} -640 520 0 0 {name=control
only_toplevel=true
value="
* bench RBL load
.param cload=15f

* The nodeset starts the cell in a held '1', so the write must flip it.
.nodeset v(Q)=\{vdd\} v(QB)=0

.control
set num_threads=1
set supply = $&@vsupply[dc]
let half = $supply / 2
let start = 0.01 * $supply
let level = $supply - 0.05
set half = $&half
set start = $&start
set level = $&level

* 0.5 ps steps over the whole run, for a read of some tens of ps
tran 0.5p 6n 0 0.5p

* Helper measures go to /dev/null, so that only the figures are printed.
meas tran t_start when v(rwl)=$start rise=1 > /dev/null
meas tran q_start find v(q) at=$&t_start > /dev/null
meas tran xl_start find v(xl) at=$&t_start > /dev/null

* held '0' when RWL starts, then RWL at VDD/2 to RBL at VDD - 50 mV
if q_start < 0.1 * $supply & xl_start > 0.9 * $supply
  meas tran t_rwl when v(rwl)=$half rise=1 > /dev/null
  * A failed meas leaves its vector as it was, so t_fall starts negative.
  let t_fall = -1
  meas tran t_fall when v(rbl)=$level fall=1 td=$&t_rwl > /dev/null
  if t_fall > 0
    let tread = 1e9 * (t_fall - t_rwl)
    meas tran rbl_peak max v(rbl) from=$&t_start to=$&t_fall > /dev/null
    let kick = 1000 * (rbl_peak - $supply)
    print tread kick
  else
    echo tread = failed
    echo kick = failed
    echo read_cell: RBL does not fall to VDD - 50 mV
  end
else
  echo tread = failed
  echo kick = failed
  echo read_cell: Q is not low or XL is not high when RWL starts
end
.endc
"}
