v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T PX gate study, a write of '1' and a read 1 ns later} -640 -260 0 0 0.5 0.5 {}
T {supply and lines, shared} -640 220 0 0 0.3 0.3 {}
T {RBL column load and precharge, one for each reading} 160 420 0 0 0.3 0.3 {}
N -140 -40 -80 -40 {lab=WL}
N -140 -20 -80 -20 {lab=RWL}
N -140 0 -80 0 {lab=WBL}
N -140 20 -80 20 {lab=WBLB}
N -140 40 -80 40 {lab=RBL_VSS}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
N 80 -20 140 -20 {lab=Q_VSS}
N 80 0 140 0 {lab=QB_VSS}
N 80 20 140 20 {lab=XL_VSS}
N 560 -40 620 -40 {lab=WL}
N 560 -20 620 -20 {lab=RWL}
N 560 0 620 0 {lab=WBL}
N 560 20 620 20 {lab=WBLB}
N 560 40 620 40 {lab=RBL_INPUT}
N 700 -140 700 -100 {lab=VDD}
N 700 100 700 140 {lab=VSS}
N 780 -20 840 -20 {lab=Q_INPUT}
N 780 0 840 0 {lab=QB_INPUT}
N 780 20 840 20 {lab=XL_INPUT}
N 1260 -40 1320 -40 {lab=WL}
N 1260 -20 1320 -20 {lab=RWL}
N 1260 0 1320 0 {lab=WBL}
N 1260 20 1320 20 {lab=WBLB}
N 1260 40 1320 40 {lab=RBL_OUTPUT}
N 1400 -140 1400 -100 {lab=VDD}
N 1400 100 1400 140 {lab=VSS}
N 1480 -20 1540 -20 {lab=Q_OUTPUT}
N 1480 0 1540 0 {lab=QB_OUTPUT}
N 1480 20 1540 20 {lab=XL_OUTPUT}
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
N 200 480 200 510 {lab=VDD}
N 200 570 200 600 {lab=RBL_VSS}
N 300 480 300 510 {lab=RBL_VSS}
N 300 570 300 600 {lab=GND}
N 400 480 400 510 {lab=VDD}
N 400 570 400 600 {lab=RBL_INPUT}
N 500 480 500 510 {lab=RBL_INPUT}
N 500 570 500 600 {lab=GND}
N 600 480 600 510 {lab=VDD}
N 600 570 600 600 {lab=RBL_OUTPUT}
N 700 480 700 510 {lab=RBL_OUTPUT}
N 700 570 700 600 {lab=GND}
N 800 480 800 510 {lab=VDD}
N 900 570 900 600 {lab=GND}
C {ppn10t.sym} 0 0 0 0 {name=xvss}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p1 lab=WL}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p2 lab=RWL}
C {devices/lab_pin.sym} -140 0 0 0 {name=p3 lab=WBL}
C {devices/lab_pin.sym} -140 20 0 0 {name=p4 lab=WBLB}
C {devices/lab_pin.sym} -140 40 0 0 {name=p5 lab=RBL_VSS}
C {devices/lab_pin.sym} 0 -140 3 0 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 0 140 1 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p8 lab=Q_VSS}
C {devices/lab_pin.sym} 140 0 0 1 {name=p9 lab=QB_VSS}
C {devices/lab_pin.sym} 140 20 0 1 {name=p10 lab=XL_VSS}
C {ppn10t_px.sym} 700 0 0 0 {name=xinput cell=ppn10t_px_input}
C {devices/lab_pin.sym} 560 -40 0 0 {name=p11 lab=WL}
C {devices/lab_pin.sym} 560 -20 0 0 {name=p12 lab=RWL}
C {devices/lab_pin.sym} 560 0 0 0 {name=p13 lab=WBL}
C {devices/lab_pin.sym} 560 20 0 0 {name=p14 lab=WBLB}
C {devices/lab_pin.sym} 560 40 0 0 {name=p15 lab=RBL_INPUT}
C {devices/lab_pin.sym} 700 -140 3 0 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 700 140 1 0 {name=p17 lab=VSS}
C {devices/lab_pin.sym} 840 -20 0 1 {name=p18 lab=Q_INPUT}
C {devices/lab_pin.sym} 840 0 0 1 {name=p19 lab=QB_INPUT}
C {devices/lab_pin.sym} 840 20 0 1 {name=p20 lab=XL_INPUT}
C {ppn10t_px.sym} 1400 0 0 0 {name=xoutput cell=ppn10t_px_output}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=p21 lab=WL}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=p22 lab=RWL}
C {devices/lab_pin.sym} 1260 0 0 0 {name=p23 lab=WBL}
C {devices/lab_pin.sym} 1260 20 0 0 {name=p24 lab=WBLB}
C {devices/lab_pin.sym} 1260 40 0 0 {name=p25 lab=RBL_OUTPUT}
C {devices/lab_pin.sym} 1400 -140 3 0 {name=p26 lab=VDD}
C {devices/lab_pin.sym} 1400 140 1 0 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=p28 lab=Q_OUTPUT}
C {devices/lab_pin.sym} 1540 0 0 1 {name=p29 lab=QB_OUTPUT}
C {devices/lab_pin.sym} 1540 20 0 1 {name=p30 lab=XL_OUTPUT}
C {devices/vsource.sym} -600 320 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 260 3 0 {name=p41 lab=VDD}
C {devices/gnd.sym} -600 380 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -500 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 260 3 0 {name=p42 lab=VSS}
C {devices/gnd.sym} -500 380 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -400 320 0 0 {name=Vwl value="pwl(0 0 1n 0 1.1n \{vdd\} 3n \{vdd\} 3.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} -400 260 3 0 {name=p43 lab=WL}
C {devices/gnd.sym} -400 380 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -300 320 0 0 {name=Vwbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 260 3 0 {name=p44 lab=WBL}
C {devices/gnd.sym} -300 380 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -200 320 0 0 {name=Vwblb value="pwl(0 \{vdd\} 0.5n \{vdd\} 0.6n 0 3.5n 0 3.6n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -200 260 3 0 {name=p45 lab=WBLB}
C {devices/gnd.sym} -200 380 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vpre value="pwl(0 \{vdd\} 3.8n \{vdd\} 3.9n 0)" savecurrent=false}
C {devices/lab_pin.sym} -100 260 3 0 {name=p46 lab=PRE}
C {devices/gnd.sym} -100 380 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=Vrwl value="pwl(0 0 4n 0 4.1n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 260 3 0 {name=p47 lab=RWL}
C {devices/gnd.sym} 0 380 0 0 {name=l7 lab=GND}
C {devices/switch_ngspice.sym} 200 540 0 0 {name=spre_vss model=precharge
device_model="
.model precharge sw vt=0.3 vh=0.1 ron=10 roff=1e12"}
C {devices/lab_pin.sym} 200 480 3 0 {name=p48 lab=VDD}
C {devices/lab_pin.sym} 200 600 1 0 {name=p49 lab=RBL_VSS}
C {devices/lab_pin.sym} 160 540 0 0 {name=p50 lab=PRE}
C {devices/lab_pin.sym} 160 560 0 0 {name=p51 lab=GND}
C {devices/capa.sym} 300 540 0 0 {name=crbl_vss
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 480 3 0 {name=p52 lab=RBL_VSS}
C {devices/gnd.sym} 300 600 0 0 {name=l8 lab=GND}
C {devices/switch_ngspice.sym} 400 540 0 0 {name=spre_input model=precharge}
C {devices/lab_pin.sym} 400 480 3 0 {name=p53 lab=VDD}
C {devices/lab_pin.sym} 400 600 1 0 {name=p54 lab=RBL_INPUT}
C {devices/lab_pin.sym} 360 540 0 0 {name=p55 lab=PRE}
C {devices/lab_pin.sym} 360 560 0 0 {name=p56 lab=GND}
C {devices/capa.sym} 500 540 0 0 {name=crbl_input
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 480 3 0 {name=p57 lab=RBL_INPUT}
C {devices/gnd.sym} 500 600 0 0 {name=l9 lab=GND}
C {devices/switch_ngspice.sym} 600 540 0 0 {name=spre_output model=precharge}
C {devices/lab_pin.sym} 600 480 3 0 {name=p58 lab=VDD}
C {devices/lab_pin.sym} 600 600 1 0 {name=p59 lab=RBL_OUTPUT}
C {devices/lab_pin.sym} 560 540 0 0 {name=p60 lab=PRE}
C {devices/lab_pin.sym} 560 560 0 0 {name=p61 lab=GND}
C {devices/capa.sym} 700 540 0 0 {name=crbl_output
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 480 3 0 {name=p62 lab=RBL_OUTPUT}
C {devices/gnd.sym} 700 600 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} 800 480 3 0 {name=p63 lab=VDD}
C {devices/lab_pin.sym} 760 540 0 0 {name=p65 lab=PRE}
C {devices/lab_pin.sym} 760 560 0 0 {name=p66 lab=GND}
C {devices/gnd.sym} 900 600 0 0 {name=l11 lab=GND}
C {devices/code_shown.sym} -640 700 0 0 {name=control
only_toplevel=true
value="
* Nodesets on the probe ports start every reading in a held '0'.
.nodeset v(Q_VSS)=0 v(QB_VSS)=\{vdd\} v(Q_INPUT)=0 v(QB_INPUT)=\{vdd\} v(Q_OUTPUT)=0 v(QB_OUTPUT)=\{vdd\}

.control
set num_threads=1
set supply = $&@vsupply[dc]
let half = $supply / 2
set half = $&half

* write '1' from 1 ns to 3 ns, read from 4 ns
tran 10p 15n 0 20p

* Values are read off a uniform 10 ps grid by index, because meas would print
* each of them as a figure.
linearize

* WL falling, RWL rising, the droop 10 ns into the read
meas tran t_wl_fall when v(wl)=$half fall=1
meas tran t_read when v(rwl)=$half rise=1

* grid indices: 0.5 ns, before WBLB falls, then WL falling, RWL rising and 10 ns later
let k_start = 50
let k_fall = floor(t_wl_fall / 10p + 0.5)
let k_read = floor(t_read / 10p + 0.5)
let k_droop = floor((t_read + 10n) / 10p + 0.5)
set k_start = $&k_start
set k_fall = $&k_fall
set k_read = $&k_read
set k_droop = $&k_droop

* held '0' before the write, Q above QB when the read starts
foreach reading vss input output
  let held = v(qb_$reading)[$k_start] - v(q_$reading)[$k_start]
  let written = v(q_$reading)[$k_read] - v(qb_$reading)[$k_read]
  if held < 0.8 * $supply
    echo Error: the $reading reading does not hold Q low before the write
  else
    if written <= 0
      echo Error: the write left Q below QB in the $reading reading
    else
      let q_wl_fall_$reading = 1000 * v(q_$reading)[$k_fall]
      let vx_read_$reading = 1000 * v(xl_$reading)[$k_read]
      let droop_$reading = 1000 * ($supply - v(rbl_$reading)[$k_droop])
      print q_wl_fall_$reading vx_read_$reading droop_$reading
    end
  end
end
.endc
"}
