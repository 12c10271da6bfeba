v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T PX gate study, node XL and hold SNM of the three readings} -640 -260 0 0 0.5 0.5 {}
T {the cell again, holding '0', for node XL in a read of '0'} 1960 -260 0 0 0.3 0.3 {}
T {supply and lines, shared} -640 220 0 0 0.3 0.3 {}
T {forcing, one side at a time, all three readings at once} 160 420 0 0 0.3 0.3 {}
N -140 -40 -80 -40 {lab=WL}
N -140 -20 -80 -20 {lab=RWL}
N -140 0 -80 0 {lab=WBL}
N -140 20 -80 20 {lab=WBLB}
N -140 40 -80 40 {lab=RBL}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
N 80 -20 140 -20 {lab=Q_VSS}
N 80 0 140 0 {lab=QB_VSS}
N 80 20 140 20 {lab=XL_VSS}
N 560 -40 620 -40 {lab=WL}
N 560 -20 620 -20 {lab=RWL}
N 560 0 620 0 {lab=WBL}
N 560 20 620 20 {lab=WBLB}
N 560 40 620 40 {lab=RBL}
N 700 -140 700 -100 {lab=VDD}
N 700 100 700 140 {lab=VSS}
N 780 -20 840 -20 {lab=Q_INPUT}
N 780 0 840 0 {lab=QB_INPUT}
N 780 20 840 20 {lab=XL_INPUT}
N 1260 -40 1320 -40 {lab=WL}
N 1260 -20 1320 -20 {lab=RWL}
N 1260 0 1320 0 {lab=WBL}
N 1260 20 1320 20 {lab=WBLB}
N 1260 40 1320 40 {lab=RBL}
N 1400 -140 1400 -100 {lab=VDD}
N 1400 100 1400 140 {lab=VSS}
N 1480 -20 1540 -20 {lab=Q_OUTPUT}
N 1480 0 1540 0 {lab=QB_OUTPUT}
N 1480 20 1540 20 {lab=XL_OUTPUT}
N 1960 -40 2020 -40 {lab=WL}
N 1960 -20 2020 -20 {lab=RWL}
N 1960 0 2020 0 {lab=WBL}
N 1960 20 2020 20 {lab=WBLB}
N 1960 40 2020 40 {lab=RBL}
N 2100 -140 2100 -100 {lab=VDD}
N 2100 100 2100 140 {lab=VSS}
N 2180 -20 2240 -20 {lab=Q_VSS0}
N 2180 0 2240 0 {lab=QB_VSS0}
N 2180 20 2240 20 {lab=XL_VSS0}
N -600 260 -600 290 {lab=VDD}
N -600 350 -600 380 {lab=GND}
N -500 260 -500 290 {lab=VSS}
N -500 350 -500 380 {lab=GND}
N -400 260 -400 290 {lab=WL}
N -400 350 -400 380 {lab=GND}
N -300 260 -300 290 {lab=RWL}
N -300 350 -300 380 {lab=GND}
N -200 260 -200 290 {lab=WBL}
N -200 350 -200 380 {lab=GND}
N -100 260 -100 290 {lab=WBLB}
N -100 350 -100 380 {lab=GND}
N 0 260 0 290 {lab=RBL}
N 0 350 0 380 {lab=GND}
N 200 480 200 510 {lab=Q_VSS}
N 200 570 200 600 {lab=QDRIVE}
N 300 480 300 510 {lab=QB_VSS}
N 300 570 300 600 {lab=QBDRIVE}
N 400 480 400 510 {lab=Q_INPUT}
N 400 570 400 600 {lab=QDRIVE}
N 500 480 500 510 {lab=QB_INPUT}
N 500 570 500 600 {lab=QBDRIVE}
N 600 480 600 510 {lab=Q_OUTPUT}
N 600 570 600 600 {lab=QDRIVE}
N 700 480 700 510 {lab=QB_OUTPUT}
N 700 570 700 600 {lab=QBDRIVE}
N 800 620 800 650 {lab=QDRIVE}
N 800 710 800 740 {lab=GND}
N 900 620 900 650 {lab=QBDRIVE}
N 900 710 900 740 {lab=GND}
C {ppn10t.sym} 0 0 0 0 {name=xvss}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p1 lab=WL}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p2 lab=RWL}
C {devices/lab_pin.sym} -140 0 0 0 {name=p3 lab=WBL}
C {devices/lab_pin.sym} -140 20 0 0 {name=p4 lab=WBLB}
C {devices/lab_pin.sym} -140 40 0 0 {name=p5 lab=RBL}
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
C {devices/lab_pin.sym} 560 40 0 0 {name=p15 lab=RBL}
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
C {devices/lab_pin.sym} 1260 40 0 0 {name=p25 lab=RBL}
C {devices/lab_pin.sym} 1400 -140 3 0 {name=p26 lab=VDD}
C {devices/lab_pin.sym} 1400 140 1 0 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 1540 -20 0 1 {name=p28 lab=Q_OUTPUT}
C {devices/lab_pin.sym} 1540 0 0 1 {name=p29 lab=QB_OUTPUT}
C {devices/lab_pin.sym} 1540 20 0 1 {name=p30 lab=XL_OUTPUT}
C {ppn10t.sym} 2100 0 0 0 {name=xvss0}
C {devices/lab_pin.sym} 1960 -40 0 0 {name=p31 lab=WL}
C {devices/lab_pin.sym} 1960 -20 0 0 {name=p32 lab=RWL}
C {devices/lab_pin.sym} 1960 0 0 0 {name=p33 lab=WBL}
C {devices/lab_pin.sym} 1960 20 0 0 {name=p34 lab=WBLB}
C {devices/lab_pin.sym} 1960 40 0 0 {name=p35 lab=RBL}
C {devices/lab_pin.sym} 2100 -140 3 0 {name=p36 lab=VDD}
C {devices/lab_pin.sym} 2100 140 1 0 {name=p37 lab=VSS}
C {devices/lab_pin.sym} 2240 -20 0 1 {name=p38 lab=Q_VSS0}
C {devices/lab_pin.sym} 2240 0 0 1 {name=p39 lab=QB_VSS0}
C {devices/lab_pin.sym} 2240 20 0 1 {name=p40 lab=XL_VSS0}
C {devices/vsource.sym} -600 320 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 260 3 0 {name=p41 lab=VDD}
C {devices/gnd.sym} -600 380 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -500 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 260 3 0 {name=p42 lab=VSS}
C {devices/gnd.sym} -500 380 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -400 320 0 0 {name=Vwl value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 260 3 0 {name=p43 lab=WL}
C {devices/gnd.sym} -400 380 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -300 320 0 0 {name=Vrwl value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 260 3 0 {name=p44 lab=RWL}
C {devices/gnd.sym} -300 380 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -200 320 0 0 {name=Vwbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -200 260 3 0 {name=p45 lab=WBL}
C {devices/gnd.sym} -200 380 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vwblb value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -100 260 3 0 {name=p46 lab=WBLB}
C {devices/gnd.sym} -100 380 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=Vrbl value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 260 3 0 {name=p47 lab=RBL}
C {devices/gnd.sym} 0 380 0 0 {name=l7 lab=GND}
C {devices/res.sym} 200 540 0 0 {name=rq_vss
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 200 480 3 0 {name=p48 lab=Q_VSS}
C {devices/lab_pin.sym} 200 600 1 0 {name=p49 lab=QDRIVE}
C {devices/res.sym} 300 540 0 0 {name=rqb_vss
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 300 480 3 0 {name=p50 lab=QB_VSS}
C {devices/lab_pin.sym} 300 600 1 0 {name=p51 lab=QBDRIVE}
C {devices/res.sym} 400 540 0 0 {name=rq_input
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 400 480 3 0 {name=p52 lab=Q_INPUT}
C {devices/lab_pin.sym} 400 600 1 0 {name=p53 lab=QDRIVE}
C {devices/res.sym} 500 540 0 0 {name=rqb_input
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 500 480 3 0 {name=p54 lab=QB_INPUT}
C {devices/lab_pin.sym} 500 600 1 0 {name=p55 lab=QBDRIVE}
C {devices/res.sym} 600 540 0 0 {name=rq_output
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 600 480 3 0 {name=p56 lab=Q_OUTPUT}
C {devices/lab_pin.sym} 600 600 1 0 {name=p57 lab=QDRIVE}
C {devices/res.sym} 700 540 0 0 {name=rqb_output
value=1e12
footprint=1206
device=resistor
m=1}
C {devices/lab_pin.sym} 700 480 3 0 {name=p58 lab=QB_OUTPUT}
C {devices/lab_pin.sym} 700 600 1 0 {name=p59 lab=QBDRIVE}
C {devices/vsource.sym} 800 680 0 0 {name=Vq value=0 savecurrent=false}
C {devices/lab_pin.sym} 800 620 3 0 {name=p60 lab=QDRIVE}
C {devices/gnd.sym} 800 740 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 900 680 0 0 {name=Vqb value=0 savecurrent=false}
C {devices/lab_pin.sym} 900 620 3 0 {name=p61 lab=QBDRIVE}
C {devices/gnd.sym} 900 740 0 0 {name=l9 lab=GND}
C {devices/code_shown.sym} -640 820 0 0 {name=control
only_toplevel=true
value="
* curve tolerances, read by habsize/snm.tcl
.option reltol=1e-5 vntol=1e-6

* Nodesets on the probe ports start every reading in a held '1', and xvss0,
* a second copy of the cell, in a held '0'.
.nodeset v(Q_VSS)=\{vdd\} v(QB_VSS)=0 v(Q_INPUT)=\{vdd\} v(QB_INPUT)=0 v(Q_OUTPUT)=\{vdd\} v(QB_OUTPUT)=0
.nodeset v(Q_VSS0)=0 v(QB_VSS0)=\{vdd\}

.control
set num_threads=1
set wr_singlescale
set supply = $&@vsupply[dc]

* held '1', XL printed only where the state is right
op
foreach reading vss input output
  let qnow = v(q_$reading)
  let qbnow = v(qb_$reading)
  if qnow - qbnow < 0.8 * $supply
    echo Error: the $reading reading does not hold Q high: Q $&qnow V and QB $&qbnow V
  else
    let vx_$reading = 1000 * v(xl_$reading)
    print vx_$reading
  end
end

* Each curve file holds the sweep once, then the read node.
* hold butterflies, Q forced
foreach reading vss input output
  alter rq_$reading = 1e-3
end
dc vq 0 $supply 1e-3
foreach reading vss input output
  wrdata node_x_\{$reading\}_q.txt v(qb_$reading)
  alter rq_$reading = 1e12
end

* QB forced
foreach reading vss input output
  alter rqb_$reading = 1e-3
end
dc vqb 0 $supply 1e-3
foreach reading vss input output
  wrdata node_x_\{$reading\}_qb.txt v(q_$reading)
  alter rqb_$reading = 1e12
end

* XL of the cell in a read of '1' (xvss) and of '0' (xvss0), at 1.2 V and
* then at the paper's 1.0 V from the same sample. reset restores every
* altered source, so RWL is raised again after it.
foreach volts 1.2 1.0
  set one = vx
  set zero = vx0
  if $volts < 1.1
    set one = vx_1v0
    set zero = vx0_1v0
    alterparam vdd=$volts
    reset
  end
  set supply = $&@vsupply[dc]
  alter vrwl dc = $supply
  op

  * supply and read lines, then each cell's state
  let rail = v(vdd)
  let rwl_level = v(rwl)
  let rbl_level = v(rbl)
  let wl_level = v(wl)
  let wbl_level = v(wbl)
  let wblb_level = v(wblb)
  let q1 = v(q_vss)
  let qb1 = v(qb_vss)
  let q0 = v(q_vss0)
  let qb0 = v(qb_vss0)
  if abs(rail - $volts) > 1e-3
    echo $one = failed
    echo $one: the supply is $&rail V and not $volts V
    echo $zero = failed
    echo $zero: the supply is $&rail V and not $volts V
  else
    if abs(rwl_level - rail) > 1e-3 | abs(rbl_level - rail) > 1e-3 | abs(wl_level) > 1e-3 | abs(wbl_level - rail) > 1e-3 | abs(wblb_level - rail) > 1e-3
      echo $one = failed
      echo $one: the lines do not set a read (RWL $&rwl_level V, RBL $&rbl_level V, WL $&wl_level V, WBL $&wbl_level V, WBLB $&wblb_level V)
      echo $zero = failed
      echo $zero: the lines do not set a read (RWL $&rwl_level V, RBL $&rbl_level V, WL $&wl_level V, WBL $&wbl_level V, WBLB $&wblb_level V)
    else
      if q1 - qb1 < 0.8 * rail
        echo $one = failed
        echo $one: xvss does not hold Q high in the read: Q $&q1 V and QB $&qb1 V
      else
        let $one = 1000 * v(xl_vss)
        print $one
      end
      if qb0 - q0 < 0.8 * rail
        echo $zero = failed
        echo $zero: xvss0 does not hold Q low in the read: Q $&q0 V and QB $&qb0 V
      else
        let $zero = 1000 * v(xl_vss0)
        print $zero
      end
    end
  end
end
.endc
"}
