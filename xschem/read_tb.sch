v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T 16-cell column, read of '0'} -900 -420 0 0 0.5 0.5 {}
T {all rows written '0', then '1', then row 15 '0'; row 15 read} -900 -370 0 0 0.3 0.3 {}
T {supply, word lines and write bitlines} -900 420 0 0 0.3 0.3 {}
T {RBL precharge, a bench switch} 300 -120 0 0 0.3 0.3 {}
C {ppn10t_col16.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -310 0 0 {name=pw0 lab=WLR}
C {devices/lab_pin.sym} -80 -290 0 0 {name=pw1 lab=WLR}
C {devices/lab_pin.sym} -80 -270 0 0 {name=pw2 lab=WLR}
C {devices/lab_pin.sym} -80 -250 0 0 {name=pw3 lab=WLR}
C {devices/lab_pin.sym} -80 -230 0 0 {name=pw4 lab=WLR}
C {devices/lab_pin.sym} -80 -210 0 0 {name=pw5 lab=WLR}
C {devices/lab_pin.sym} -80 -190 0 0 {name=pw6 lab=WLR}
C {devices/lab_pin.sym} -80 -170 0 0 {name=pw7 lab=WLR}
C {devices/lab_pin.sym} -80 -150 0 0 {name=pw8 lab=WLR}
C {devices/lab_pin.sym} -80 -130 0 0 {name=pw9 lab=WLR}
C {devices/lab_pin.sym} -80 -110 0 0 {name=pw10 lab=WLR}
C {devices/lab_pin.sym} -80 -90 0 0 {name=pw11 lab=WLR}
C {devices/lab_pin.sym} -80 -70 0 0 {name=pw12 lab=WLR}
C {devices/lab_pin.sym} -80 -50 0 0 {name=pw13 lab=WLR}
C {devices/lab_pin.sym} -80 -30 0 0 {name=pw14 lab=WLR}
C {devices/lab_pin.sym} -80 -10 0 0 {name=pw15 lab=WLA}
C {devices/lab_pin.sym} -80 10 0 0 {name=pr0 lab=RWLR}
C {devices/lab_pin.sym} -80 30 0 0 {name=pr1 lab=RWLR}
C {devices/lab_pin.sym} -80 50 0 0 {name=pr2 lab=RWLR}
C {devices/lab_pin.sym} -80 70 0 0 {name=pr3 lab=RWLR}
C {devices/lab_pin.sym} -80 90 0 0 {name=pr4 lab=RWLR}
C {devices/lab_pin.sym} -80 110 0 0 {name=pr5 lab=RWLR}
C {devices/lab_pin.sym} -80 130 0 0 {name=pr6 lab=RWLR}
C {devices/lab_pin.sym} -80 150 0 0 {name=pr7 lab=RWLR}
C {devices/lab_pin.sym} -80 170 0 0 {name=pr8 lab=RWLR}
C {devices/lab_pin.sym} -80 190 0 0 {name=pr9 lab=RWLR}
C {devices/lab_pin.sym} -80 210 0 0 {name=pr10 lab=RWLR}
C {devices/lab_pin.sym} -80 230 0 0 {name=pr11 lab=RWLR}
C {devices/lab_pin.sym} -80 250 0 0 {name=pr12 lab=RWLR}
C {devices/lab_pin.sym} -80 270 0 0 {name=pr13 lab=RWLR}
C {devices/lab_pin.sym} -80 290 0 0 {name=pr14 lab=RWLR}
C {devices/lab_pin.sym} -80 310 0 0 {name=pr15 lab=RWLA}
C {devices/lab_pin.sym} 80 -20 0 1 {name=pb1 lab=RBL}
C {devices/lab_pin.sym} 80 0 0 1 {name=pb2 lab=WBL}
C {devices/lab_pin.sym} 80 20 0 1 {name=pb3 lab=WBLB}
C {devices/lab_pin.sym} 0 -350 3 0 {name=pv1 lab=VDD}
C {devices/lab_pin.sym} 0 350 1 0 {name=pv2 lab=VSS}
N -900 460 -900 490 {lab=VDD}
N -900 550 -900 580 {lab=GND}
N -800 460 -800 490 {lab=VSS}
N -800 550 -800 580 {lab=GND}
N -700 460 -700 490 {lab=WLR}
N -700 550 -700 580 {lab=GND}
N -600 460 -600 490 {lab=WLA}
N -600 550 -600 580 {lab=GND}
N -500 460 -500 490 {lab=WBL}
N -500 550 -500 580 {lab=GND}
N -400 460 -400 490 {lab=WBLB}
N -400 550 -400 580 {lab=GND}
N -300 460 -300 490 {lab=RWLR}
N -300 550 -300 580 {lab=GND}
N -200 460 -200 490 {lab=RWLA}
N -200 550 -200 580 {lab=GND}
N -100 460 -100 490 {lab=PRE}
N -100 550 -100 580 {lab=GND}
N 400 -80 400 -50 {lab=VDD}
N 400 10 400 40 {lab=RBL}
C {devices/vsource.sym} -900 520 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -900 460 3 0 {name=ps1 lab=VDD}
C {devices/gnd.sym} -900 580 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -800 520 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -800 460 3 0 {name=ps2 lab=VSS}
C {devices/gnd.sym} -800 580 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -700 520 0 0 {name=Vwlr value="pwl(0 0 1n 0 1.1n \{vdd\} 3n \{vdd\} 3.1n 0 4n 0 4.1n \{vdd\} 6n \{vdd\} 6.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} -700 460 3 0 {name=ps3 lab=WLR}
C {devices/gnd.sym} -700 580 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -600 520 0 0 {name=Vwla value="pwl(0 0 1n 0 1.1n \{vdd\} 3n \{vdd\} 3.1n 0 4n 0 4.1n \{vdd\} 6n \{vdd\} 6.1n 0 7n 0 7.1n \{vdd\} 9n \{vdd\} 9.1n 0)" savecurrent=false}
C {devices/lab_pin.sym} -600 460 3 0 {name=ps4 lab=WLA}
C {devices/gnd.sym} -600 580 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -500 520 0 0 {name=Vwbl value="pwl(0 \{vdd\} 0.5n \{vdd\} 0.6n 0 3.3n 0 3.4n \{vdd\} 6.5n \{vdd\} 6.6n 0 9.3n 0 9.4n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -500 460 3 0 {name=ps5 lab=WBL}
C {devices/gnd.sym} -500 580 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -400 520 0 0 {name=Vwblb value="pwl(0 \{vdd\} 3.5n \{vdd\} 3.6n 0 6.3n 0 6.4n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 460 3 0 {name=ps6 lab=WBLB}
C {devices/gnd.sym} -400 580 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -300 520 0 0 {name=Vrwlr value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 460 3 0 {name=ps7 lab=RWLR}
C {devices/gnd.sym} -300 580 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} -200 520 0 0 {name=Vrwla value="pwl(0 0 11n 0 11.01n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -200 460 3 0 {name=ps8 lab=RWLA}
C {devices/gnd.sym} -200 580 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -100 520 0 0 {name=Vpre value="pwl(0 \{vdd\} 10.4n \{vdd\} 10.5n 0)" savecurrent=false}
C {devices/lab_pin.sym} -100 460 3 0 {name=ps9 lab=PRE}
C {devices/gnd.sym} -100 580 0 0 {name=l9 lab=GND}
C {devices/switch_ngspice.sym} 400 -20 0 0 {name=spre model=precharge
device_model="
.model precharge sw vt=0.3 vh=0.1 ron=10 roff=1e12"}
C {devices/lab_pin.sym} 400 -80 3 0 {name=ps10 lab=VDD}
C {devices/lab_pin.sym} 400 40 1 0 {name=ps11 lab=RBL}
C {devices/lab_pin.sym} 360 -20 0 0 {name=ps12 lab=PRE}
C {devices/lab_pin.sym} 360 0 0 0 {name=ps13 lab=GND}
C {devices/code_shown.sym} -900 660 0 0 {name=control
only_toplevel=true
value="
* Times in ns. Three write phases, WL high from 1, 4 and 7 ns for 2 ns: all
* rows '0' (WLR and WLA), all rows '1' (WLR and WLA), then row 15 '0' (WLA).
* Each row's last write flips it, so a write that does not happen leaves a
* state that the check at 10 ns finds wrong. The precharge is
* released at 10.5 ns and RWL15 rises at 11 ns with a 10 ps edge. The run ends
* 5 ns later, so a read slower than that has no figure.

.control
set num_threads=1

* 1.2 V, the corner's own supply, then 0.9 V from the same sample
set supply = $&@vsupply[dc]
if abs($supply - 1.2) > 1e-6
  echo Error: the read bench starts at $supply V and not at 1.2 V
  quit 3
end

foreach volts 1.2 0.9
  set figure = tread
  if $volts < 1
    set figure = tread_0v9
    alterparam vdd=$volts
    reset
  end
  set supply = $&@vsupply[dc]
  tran 1p 16n 0 20p

  let half = $supply / 2
  let level = $supply - 0.05
  set half = $&half
  set level = $&level

  * A failed meas leaves its vector as it was, so each starts out of range.
  set wrong = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q_at = -1
    let qb_at = -1
    meas tran q_at find v(xdut.q$row) at=10n > /dev/null
    meas tran qb_at find v(xdut.qb$row) at=10n > /dev/null
    let held = q_at - qb_at
    if $row = 15
      let held = qb_at - q_at
    end
    if q_at < -0.1 | qb_at < -0.1 | held < 0.8 * $supply
      echo Error: row $row does not hold its state at 10 ns: Q $&q_at V and QB $&qb_at V
      set wrong = 1
    end
  end

  * RWL15 at VDD/2 to RBL at VDD - 50 mV
  if $wrong = 0
    meas tran t_rwl when v(rwla)=$half rise=1 > /dev/null
    let t_fall = -1
    meas tran t_fall when v(rbl)=$level fall=1 td=$&t_rwl > /dev/null
    if t_fall > 0
      let $figure = 1e9 * (t_fall - t_rwl)
      print $figure
    else
      echo $figure = failed
      echo read bench: RBL does not fall to VDD - 50 mV at $supply V
    end
  end
end
.endc
"}
