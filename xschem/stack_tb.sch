v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PPN10T read stack currents, RM levels and the charge of a read of '1'} -840 -320 0 0 0.5 0.5 {}
T {supply, shared} -840 220 0 0 0.3 0.3 {}
T {off, unaccessed '0': RWL low, RBL at VDD} -300 -220 0 0 0.3 0.3 {}
T {lo, '1': RWL low at the op, rising at 1 ns with a 10 ps edge, RBL held at VDD} 600 -220 0 0 0.3 0.3 {}
T {hi, '1' read: RWL high, RBL at VDD} 1500 -220 0 0 0.3 0.3 {}
N -800 260 -800 290 {lab=VDD}
N -800 350 -800 380 {lab=GND}
N -700 260 -700 290 {lab=VSS}
N -700 350 -700 380 {lab=GND}
N -140 -40 -80 -40 {lab=WL_OFF}
N -140 -20 -80 -20 {lab=RWL_OFF}
N -140 0 -80 0 {lab=WBL_OFF}
N -140 20 -80 20 {lab=WBLB_OFF}
N -140 40 -80 40 {lab=RBL_OFF}
N 0 -140 0 -100 {lab=VDD}
N 0 100 0 140 {lab=VSS}
N 80 -20 140 -20 {lab=Q_OFF}
N 80 0 140 0 {lab=QB_OFF}
N 80 20 140 20 {lab=XL_OFF}
N -300 260 -300 290 {lab=WL_OFF}
N -300 350 -300 380 {lab=GND}
N -200 260 -200 290 {lab=RWL_OFF}
N -200 350 -200 380 {lab=GND}
N -100 260 -100 290 {lab=WBL_OFF}
N -100 350 -100 380 {lab=GND}
N 0 260 0 290 {lab=WBLB_OFF}
N 0 350 0 380 {lab=GND}
N 100 260 100 290 {lab=RBL_OFF}
N 100 350 100 380 {lab=GND}
N 760 -40 820 -40 {lab=WL_LO}
N 760 -20 820 -20 {lab=RWL_LO}
N 760 0 820 0 {lab=WBL_LO}
N 760 20 820 20 {lab=WBLB_LO}
N 760 40 820 40 {lab=RBL_LO}
N 900 -140 900 -100 {lab=VDD}
N 900 100 900 140 {lab=VSS}
N 980 -20 1040 -20 {lab=Q_LO}
N 980 0 1040 0 {lab=QB_LO}
N 980 20 1040 20 {lab=XL_LO}
N 600 260 600 290 {lab=WL_LO}
N 600 350 600 380 {lab=GND}
N 700 260 700 290 {lab=RWL_LO}
N 700 350 700 380 {lab=GND}
N 800 260 800 290 {lab=WBL_LO}
N 800 350 800 380 {lab=GND}
N 900 260 900 290 {lab=WBLB_LO}
N 900 350 900 380 {lab=GND}
N 1000 260 1000 290 {lab=RBL_LO}
N 1000 350 1000 380 {lab=GND}
N 1660 -40 1720 -40 {lab=WL_HI}
N 1660 -20 1720 -20 {lab=RWL_HI}
N 1660 0 1720 0 {lab=WBL_HI}
N 1660 20 1720 20 {lab=WBLB_HI}
N 1660 40 1720 40 {lab=RBL_HI}
N 1800 -140 1800 -100 {lab=VDD}
N 1800 100 1800 140 {lab=VSS}
N 1880 -20 1940 -20 {lab=Q_HI}
N 1880 0 1940 0 {lab=QB_HI}
N 1880 20 1940 20 {lab=XL_HI}
N 1500 260 1500 290 {lab=WL_HI}
N 1500 350 1500 380 {lab=GND}
N 1600 260 1600 290 {lab=RWL_HI}
N 1600 350 1600 380 {lab=GND}
N 1700 260 1700 290 {lab=WBL_HI}
N 1700 350 1700 380 {lab=GND}
N 1800 260 1800 290 {lab=WBLB_HI}
N 1800 350 1800 380 {lab=GND}
N 1900 260 1900 290 {lab=RBL_HI}
N 1900 350 1900 380 {lab=GND}
C {devices/vsource.sym} -800 320 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -800 260 3 0 {name=p1 lab=VDD}
C {devices/gnd.sym} -800 380 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -700 320 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -700 260 3 0 {name=p2 lab=VSS}
C {devices/gnd.sym} -700 380 0 0 {name=l2 lab=GND}
C {ppn10t.sym} 0 0 0 0 {name=xoff}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p3 lab=WL_OFF}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p4 lab=RWL_OFF}
C {devices/lab_pin.sym} -140 0 0 0 {name=p5 lab=WBL_OFF}
C {devices/lab_pin.sym} -140 20 0 0 {name=p6 lab=WBLB_OFF}
C {devices/lab_pin.sym} -140 40 0 0 {name=p7 lab=RBL_OFF}
C {devices/lab_pin.sym} 0 -140 3 0 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 0 140 1 0 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p10 lab=Q_OFF}
C {devices/lab_pin.sym} 140 0 0 1 {name=p11 lab=QB_OFF}
C {devices/lab_pin.sym} 140 20 0 1 {name=p12 lab=XL_OFF}
C {devices/vsource.sym} -300 320 0 0 {name=Vwl_off value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 260 3 0 {name=p13 lab=WL_OFF}
C {devices/gnd.sym} -300 380 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -200 320 0 0 {name=Vrwl_off value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 260 3 0 {name=p14 lab=RWL_OFF}
C {devices/gnd.sym} -200 380 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -100 320 0 0 {name=Vwbl_off value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -100 260 3 0 {name=p15 lab=WBL_OFF}
C {devices/gnd.sym} -100 380 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} 0 320 0 0 {name=Vwblb_off value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 260 3 0 {name=p16 lab=WBLB_OFF}
C {devices/gnd.sym} 0 380 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 100 320 0 0 {name=Vrbl_off value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 100 260 3 0 {name=p17 lab=RBL_OFF}
C {devices/gnd.sym} 100 380 0 0 {name=l7 lab=GND}
C {ppn10t.sym} 900 0 0 0 {name=xlo}
C {devices/lab_pin.sym} 760 -40 0 0 {name=p18 lab=WL_LO}
C {devices/lab_pin.sym} 760 -20 0 0 {name=p19 lab=RWL_LO}
C {devices/lab_pin.sym} 760 0 0 0 {name=p20 lab=WBL_LO}
C {devices/lab_pin.sym} 760 20 0 0 {name=p21 lab=WBLB_LO}
C {devices/lab_pin.sym} 760 40 0 0 {name=p22 lab=RBL_LO}
C {devices/lab_pin.sym} 900 -140 3 0 {name=p23 lab=VDD}
C {devices/lab_pin.sym} 900 140 1 0 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 1040 -20 0 1 {name=p25 lab=Q_LO}
C {devices/lab_pin.sym} 1040 0 0 1 {name=p26 lab=QB_LO}
C {devices/lab_pin.sym} 1040 20 0 1 {name=p27 lab=XL_LO}
C {devices/vsource.sym} 600 320 0 0 {name=Vwl_lo value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 260 3 0 {name=p28 lab=WL_LO}
C {devices/gnd.sym} 600 380 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 700 320 0 0 {name=Vrwl_lo value="pwl(0 0 1n 0 1.01n \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 700 260 3 0 {name=p29 lab=RWL_LO}
C {devices/gnd.sym} 700 380 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} 800 320 0 0 {name=Vwbl_lo value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 800 260 3 0 {name=p30 lab=WBL_LO}
C {devices/gnd.sym} 800 380 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 900 320 0 0 {name=Vwblb_lo value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 900 260 3 0 {name=p31 lab=WBLB_LO}
C {devices/gnd.sym} 900 380 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 1000 320 0 0 {name=Vrbl_lo value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1000 260 3 0 {name=p32 lab=RBL_LO}
C {devices/gnd.sym} 1000 380 0 0 {name=l12 lab=GND}
C {ppn10t.sym} 1800 0 0 0 {name=xhi}
C {devices/lab_pin.sym} 1660 -40 0 0 {name=p33 lab=WL_HI}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=p34 lab=RWL_HI}
C {devices/lab_pin.sym} 1660 0 0 0 {name=p35 lab=WBL_HI}
C {devices/lab_pin.sym} 1660 20 0 0 {name=p36 lab=WBLB_HI}
C {devices/lab_pin.sym} 1660 40 0 0 {name=p37 lab=RBL_HI}
C {devices/lab_pin.sym} 1800 -140 3 0 {name=p38 lab=VDD}
C {devices/lab_pin.sym} 1800 140 1 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 1940 -20 0 1 {name=p40 lab=Q_HI}
C {devices/lab_pin.sym} 1940 0 0 1 {name=p41 lab=QB_HI}
C {devices/lab_pin.sym} 1940 20 0 1 {name=p42 lab=XL_HI}
C {devices/vsource.sym} 1500 320 0 0 {name=Vwl_hi value=0 savecurrent=false}
C {devices/lab_pin.sym} 1500 260 3 0 {name=p43 lab=WL_HI}
C {devices/gnd.sym} 1500 380 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} 1600 320 0 0 {name=Vrwl_hi value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1600 260 3 0 {name=p44 lab=RWL_HI}
C {devices/gnd.sym} 1600 380 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 1700 320 0 0 {name=Vwbl_hi value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1700 260 3 0 {name=p45 lab=WBL_HI}
C {devices/gnd.sym} 1700 380 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 1800 320 0 0 {name=Vwblb_hi value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1800 260 3 0 {name=p46 lab=WBLB_HI}
C {devices/gnd.sym} 1800 380 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 1900 320 0 0 {name=Vrbl_hi value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 1900 260 3 0 {name=p47 lab=RBL_HI}
C {devices/gnd.sym} 1900 380 0 0 {name=l17 lab=GND}
T {states by .nodeset, checked before any print} -840 420 0 0 0.3 0.3 {}
C {devices/code_shown.sym} -840 500 0 0 {name=control
only_toplevel=true
value="
* Each latch holds its state by itself, as in the column, so every level the
* figures rely on is checked before they are printed.
.nodeset v(q_off)=0 v(qb_off)=\{vdd\}
.nodeset v(q_lo)=\{vdd\} v(qb_lo)=0
.nodeset v(q_hi)=\{vdd\} v(qb_hi)=0

.control
set num_threads=1
set supply = $&@vsupply[dc]

* stack currents and RM levels
* The source current is taken into its plus terminal, so the current delivered
* into RBL is its negative.
op
let istack_off = -1e9 * i(vrbl_off)
let iacc = -1e9 * i(vrbl_hi)
let vrm_lo = 1000 * v(xlo.rm)
let vrm_hi = 1000 * v(xhi.rm)

* held states
set wrong = 0
let q_at = v(q_off)
let xl_at = v(xl_off)
if q_at > 0.1 * $supply | xl_at < 0.9 * $supply
  echo Error: the off cell does not hold 0 (Q at $&q_at V and XL at $&xl_at V)
  set wrong = 1
end
foreach cell lo hi
  let q_at = v(q_$cell)
  let qb_at = v(qb_$cell)
  if q_at < 0.9 * $supply | qb_at > 0.1 * $supply
    echo Error: the $cell cell does not hold 1 (Q at $&q_at V and QB at $&qb_at V)
    set wrong = 1
  end
end

if $wrong = 0
  print istack_off iacc vrm_lo vrm_hi
end

* Charge that the '1' cell draws from RBL held at VDD, from RWL reaching VDD
* at 1.01 ns to 10 ns after RWL crossed VDD/2, the droop bench's window
if $wrong = 0
  let half = $supply / 2
  set half = $&half
  tran 1p 11.5n 0 20p
  meas tran t_rwl when v(rwl_lo)=$half rise=1 > /dev/null
  let t_end = t_rwl + 10n
  meas tran q_window integ i(vrbl_lo) from=1.01n to=$&t_end > /dev/null
  let qacc = -1e18 * q_window
  print qacc
end
.endc
"}
