# PPN10T bitcell

The PPN10T cell stores a bit in two cross-coupled PPN inverters and reads it through a separate two-device stack, so a read never disturbs the storage nodes. Each inverter is a stack of two PMOS over one NMOS. The upper PMOS (PU) and the NMOS (PD) are gated by the inverter input, and the lower PMOS (PX) has its gate on VSS, so it is always on. The node between PU and PX is X. Writes are differential through PGL and PGR under WL. A read turns on RA with RWL, and RD, gated by XL, discharges RBL when Q holds '0'. With Q at '1', PU is off, PXL pulls XL down toward QB and RD, a higher-threshold nfet_01v8, stays off.

The cell is the one of "An improved read-assist energy efficient single ended P-P-N based 10T SRAM cell for wireless sensor network" (section 2), drawn here at 1.2 V on SKY130 with low-threshold storage devices. The paper leaves the gate of PX to its figure, and VSS was chosen by simulation. The PX gate study below repeats that choice on the project's own benches.

| Device | Role | Type | Gate | Drain / source | Size (W/L, um) |
|---|---|---|---|---|---|
| PUL, PUR | upper pull-up | pfet_01v8_lvt | Q / QB | VDD / XL, XR | wpu/lpu |
| PXL, PXR | lower pull-up | pfet_01v8_lvt | VSS | XL, XR / QB, Q | wpx/lpx |
| PDL, PDR | pull-down | nfet_01v8_lvt | Q / QB | QB, Q / VSS | wpd/lpd |
| PGL, PGR | write access | nfet_01v8_lvt | WL | WBL, WBLB / Q, QB | wpg/lpg |
| RA | read access | nfet_01v8 | RWL | RBL / RM | wra/lra |
| RD | read driver | nfet_01v8 | XL | RM / VSS | wrd/lrd |

The sizes are in `sizes/ppn10t.param`. The present ones are the starting sizes (PU 0.42/0.35, PX 0.84/0.35, PD 0.84/0.35, PG 0.63/0.35, RA and RD 0.42/0.15).

## Ports

| Port | Direction | Function |
|---|---|---|
| WL | in | write word line, high to write |
| RWL | in | read word line, high to read |
| WBL, WBLB | inout | write bitlines, true and complement |
| RBL | inout | read bitline, precharged high, discharged for a stored '0' |
| VDD, VSS | supply | 1.2 V and ground |
| Q, QB | probe | storage nodes, labelled on metal for the benches |
| XL | probe | node X of the inverter whose input is Q |

Arrays leave the probe ports unconnected.

## Static noise margins

A noise margin is read from a butterfly: curve A is QB while Q is forced, curve B is Q while QB is forced, both drawn in the (Q, QB) plane. We turn both by 45 degrees into

    u = (Q - QB) / sqrt(2)        v = (Q + QB) / sqrt(2)

and take, on each line of constant u that meets both curves, the separation D(u) = vA(u) - vB(u). D is the diagonal of the square whose opposite corners sit on the two curves, so the side of that square is D / sqrt(2). Every margin below is such a side, in mV. It is the DC noise that the cell tolerates at both inverter inputs at once (section 3.1.1 of the paper defines the read margin so), while the paper's section 3.1 speaks of the square's diagonal, which is sqrt(2) larger.

Where the curves cross, D changes sign. As u rises, D goes from negative to positive at a stable point and from positive to negative at the metastable point.

| Margin | Conditions | Figure |
|---|---|---|
| HSNM | WL and RWL low, WBL, WBLB and RBL at VDD | the smaller of the two lobes |
| RSNM | RWL high and RBL at VDD, WL low | the smaller of the two lobes |
| WSNM | WL high, WBL low, WBLB at VDD, the cell holding '1' | the narrowest line across the gap |

**Hold and read.** The butterfly must cross exactly once at a metastable point. The left lobe is the run of D > 0 just below that crossing, the right lobe the run of D < 0 just above it, each ending at its stable point. Parts of the curves beyond a stable point are no lobe. The side of the largest square in each lobe is max |D| / sqrt(2) over the lobe, and the margin is the smaller of the two. A butterfly with no metastable crossing holds one state only, and one with more than one has no two lobes to compare. In both cases there is no margin, and the routine says so instead of giving a number.

**Write.** While the cell is written, only the new state's lobe is left. Where the old state's lobe stood there is a gap between the curves. Seen from the new state's stable point, D first widens to the lobe's largest square and then narrows into the gap. WSNM is the smallest separation across the gap, measured along the 45-degree lines that meet both curves, that is the narrowest point after which the separation widens again before one of the curves ends. It is the DC noise that would close the gap and bring the old state back. There is no such line where the separation widens all the way to the end of a curve, so there is no gap at all, or where the gap still narrows when a curve ends, so its narrowest line does not meet both curves. A write butterfly with a metastable crossing keeps the old state. The routine fails in all three cases.

The second failing case is the one that the design review found in this cell (its R3). The curve Q(QB) of the write butterfly spans only 0 to 0.09 V, so a square read at the end of that curve gives a figure of about 513 mV that no gap supports.

Turning points in the write butterfly must rise or fall by 1 mV of D to count, so that steps of the sweep do not make false necks. The routine is `habsize/snm.tcl`. It reads the curves as two columns (forced voltage, read voltage) and refuses a missing, empty or garbled file, and a curve whose read voltage rises by more than 0.1 mV between two points, naming the file and line.

### Worked example

The routine's tests use clipped-linear inverter curves, a tanh with its knees made sharp, so that every figure can be found by hand. Each curve is

    out = clamp(0.6 V - 4 (in - trip), 0, top)

at VDD = 1.2 V, with gain 4, top = 1.2 V and the curve swept in 10 mV steps. Since both curves are straight between their knees, D is straight in u between the knees of either curve, and the largest square of a lobe has a corner on a knee. The cases are in `tests/cases/snm/`, written by `make_cases.tcl` there.

| Case | Curve A (QB of Q) | Curve B (Q of QB) | Hand figure | Routine |
|---|---|---|---|---|
| equal | trip 0.6 V | trip 0.6 V | 450 / 450, SNM 450 mV | 450.0 / 450.0 |
| right_smaller | trip 0.65 V | trip 0.6 V | 460 / 410, SNM 410 mV | 460.0 / 410.0 |
| left_smaller | trip 0.6 V | trip 0.65 V | 410 / 460, SNM 410 mV | 410.0 / 460.0 |
| write_gap | trip 0.6 V | trip 0.6 V, top 0.2 V | lobe 450, WSNM 300 mV | 450.0 / 300.0 |
| write_no_gap | trip 0.6 V | straight from 0.08 V at QB = 0 to 0 at QB = 1.2 V | none | fails |
| write_narrowing | gain 20, trip 0.6 V | as write_no_gap | none | fails |

The hand figures go as follows.

*equal.* Curve A is flat at 1.2 V up to Q = 0.45 V and reaches 0 at Q = 0.75 V. Curve B is its mirror image. The upper-left eye is then the square from (0, 0.75) to (0.45, 1.2), whose corners are the knees of B and A, so its side is 450 mV. The lower-right lobe is the same square mirrored.

*right_smaller.* Curve A now has its knees at Q = 0.5 and 0.8 V, and B is as before, with its steep part Q = 3.0 - 4 QB between QB = 0.45 and 0.75 V. In the upper-left lobe the best square has its upper-right corner on A's knee (0.5, 1.2). Its lower-left corner lies on the same 45-degree line, Q - QB = -0.7, on B's steep part, where 3.0 - 5 QB = -0.7 gives (0.04, 0.74). The side is 0.5 - 0.04 = 460 mV. The other knee on that side, B's (0, 0.75), meets A at (0.45, 1.2) for a side of 450 mV, which is smaller. In the lower-right lobe, B's knee (1.2, 0.45) lies on Q - QB = 0.75, which meets A's steep part QB = 3.2 - 4 Q at (0.79, 0.04), for a side of 1.2 - 0.79 = 410 mV. A's knee (0.8, 0) meets B's vertical part at (1.2, 0.4), a side of 400 mV. The smaller lobe holds 410 mV, so SNM = 410 mV.

*left_smaller.* Moving B's trip instead of A's gives the same butterfly mirrored about Q = QB, so the lobes swap: 410 mV on the left and 460 mV on the right.

*write_gap.* The write access holds Q below 0.2 V, so B is vertical at Q = 0.2 V for QB up to 0.7 V, then falls to 0 at QB = 0.75 V. The lobe of the new state (Q = 0) is the square from (0, 0.75) to (0.45, 1.2), 450 mV as before. Moving on, D shrinks while both curves are steep, and grows again once B turns vertical, because A is not. The narrowest line is therefore the one through B's knee (0.2, 0.7), Q - QB = -0.5, which meets A's steep part at (0.5, 1.0). WSNM is 0.5 - 0.2 = 300 mV.

*write_no_gap.* Along B, v falls by 14/16 for each unit of u, while along A it rises (flat top) or falls by 0.6 (steep part, (gain - 1)/(gain + 1)). D therefore grows all the way to B's end at (0.08, 0), where the 45-degree line meets A at (0.616, 0.536) and gives a square of 536 mV. That is the square at the end of a curve of the design review's R3, and the routine fails.

*write_narrowing.* With gain 20, A falls by 19/21 per unit of u on its steep part, faster than B's 14/16, so after A's knee D narrows until B ends. The gap's narrowest line would lie beyond the end of B, and the routine fails.

The tests also check the figures of the right_smaller case from 1 mV sweep steps, equal lobes for two mirrored tanh curves, tails beyond the stable points and write butterflies with two necks in both orders.

## The snm bench

The testbench `xschem/snm_tb.sch` holds one instance of the cell and two forcing sources on the probe ports Q and QB, each behind a resistor that the control section switches between 1 mOhm (forcing) and 1 TOhm (released). For each mode it sweeps Q from 0 to VDD in 1 mV steps and writes QB, then sweeps QB and writes Q, both from the same instance, so both halves of a butterfly see the same mismatch sample. It runs hold, read and write at 1.2 V, then again at 0.9 V after `alterparam vdd=0.9` and `reset`, and hold alone at 0.6 V. A run keeps its mismatch sample across `reset`. The curves go to `snm_MODE_SUPPLY_q.txt` and `..._qb.txt` in the run folder, and the post script `tclsh habsize/snm.tcl bench` prints hsnm, rsnm, wsnm, hsnm_0v9, rsnm_0v9, wsnm_0v9 and hsnm_0v6 in mV. A margin that the butterfly does not have is printed as `failed` with its reason, which leaves the row without a value, and a missing or broken curve file fails the whole run. `make benches` netlists the testbench into `build/benches/snm.spice`, and signoff gives it the extracted cell.

## Results

Run s1 of `runs/snm.md` measured the extracted cell with the starting sizes at five corners, nominal and with 40 mismatch samples each.

| Row | Limit | Worst mean-3σ | Where | Status |
|---|---|---|---|---|
| hsnm | at least 150 mV | 444.8 mV | fs | met |
| rsnm | at least 150 mV | 444.8 mV | fs | met |
| wsnm | at least 150 mV | none at fs (0 of 40 samples), 479 to 574 mV elsewhere | fs | not met |
| wsnm_nominal | at least 150 mV | none at fs, 504 to 559 mV elsewhere | fs | not met |
| retention_0v6 (stretch) | at least 0 mV | 41.1 mV | fs | met |

RSNM equals HSNM in every run, as the paper expects of a read-decoupled cell (section 2.1), because RWL reaches only RA.

The write butterfly is the one of the design review's R3. The write access holds Q below 0.04 to 0.09 V over the whole sweep of QB, so curve B hardly leaves the QB axis. At tt, ss, ff and sf the separation turns up again before the end of B, which gives a narrowest line and a WSNM of 480 to 575 mV. The turn is shallow, though. From the narrowest line to the end of B the square grows by only 3.5 to 42 mV with nominal devices and by 0.9 to 51 mV over the samples, so a small change of the curves can move the narrowest line past the end of B. At fs the separation still narrows where B ends, so no 45-degree line across the gap meets both curves, and the wsnm rows stay open in `signoff/pending`. A write that closes the gap this way is strong, not weak, and the write-trip bench will give the write figure that does not depend on the shape of the gap. The weak write access fault (PG at 0.42/0.70) still leaves 443 to 476 mV at the other corners (run s2), as R1 foresaw.

### Second check of hsnm

The snm_check bench (`xschem/snm_check_tb.sch`) takes HSNM a second way, in ngspice alone. A behavioural source holds Q - QB at sqrt(2) u while u is swept, first on Q and then on QB, so each curve is solved on the rotated axis and the lobes come from `meas` on the half-difference of Q + QB. At tt with nominal devices it gives 490.92 mV, as does the snm bench, and on four mismatch samples at tt the two agree to 0.01 mV for both lobes (run s3 of `runs/snm.md`).

### Second method: noise sources on the opened loop

The snm_open bench (`xschem/snm_open_tb.sch`) takes hold, read and write margins by both methods from one instance of the cell with its loop opened, so both see the same mismatch sample. The extracted cell's loop cannot be cut, so the bench works on the schematic netlist. It is a command bench of signoff: `habsize/variant.tcl` takes the netlist that signoff hands it, moves the gates of PUL and PDL from Q to a new port QG and those of PUR and PDR from QB to QBG, and runs the deck on that copy (`ppn10t_open`) with the run's models and seed. The derivation fails on a netlist without the schematic's device names, so the bench runs with `--schematic` only.

In the deck each loop half closes through a 1 mOhm switch and a behavioural source, so that QG = Q - n and QBG = QB + n. A positive n pushes a held '1' over, a negative one a held '0'.

| Figure | Method | Definition |
|---|---|---|
| hsnm, rsnm, wsnm | rotated square | the routine above on the two open-loop curves, QB of QG with QBG closed and Q of QBG with QG closed, 1 mV steps |
| hsnm_noise, rsnm_noise | noise sources | n ramped up from -VDD and down from +VDD, read every 1 mV. Each lobe is the noise at which its state is lost, halfway between the last point that holds it and the first that does not, and the margin is the smaller lobe |
| wsnm_noise | noise sources | while '0' is written into a held '1', the negative noise at which the old '1' is lost on the ramp up. Where no '1' is held at -VDD, no noise up to VDD brings the old state back and there is no figure |

A state is '1' while Q is above and QB below VDD/2, '0' the other way. The noise is a slow transient ramp (1 mV per 100 ns), not a dc sweep, because signoff runs ngspice in HSPICE mode (`ngbehavior=hsa`), which solves every dc point afresh, so a dc sweep of a bistable cell lands on either state and even on the metastable point. A ramp carries the state from one point to the next. At 1 mV per ns the flip lagged by 4 mV, and at 1 mV per 10 ns by 1 mV. Beyond VDD + 50 mV of noise a behavioural source forces Q to the state the ramp starts from, and it lets go before the measured range, so every ramp starts from a known state. The post script `habsize/snm_open.tcl` fails on a noise file that does not run from one rail to the other within half a step, has a step over 1.5 mV, or turns back, and it gives no figure where the state never flips, is lost and found again, or is not held at the start.

On the schematic the forced-node curves of the snm bench and the open-loop curves of snm_open are the same curves. At nominal devices they differ by at most 2.5 uV at the five corners (run m1 of `runs/snm.md`), which is the drop across the 1 mOhm forcing resistor. `tests/sim/snm_methods.test` bounds this at 0.1 mV and requires hsnm and rsnm by the two methods to agree within 10 mV at each corner with nominal devices and with samples 1 to 10. It runs `signoff sim` on every `make test`.

| Corner | hsnm square / noise, nominal (mV) | Largest gap, 11 runs (mV) | rsnm largest gap (mV) | wsnm square, 11 runs (mV) | wsnm_noise |
|---|---|---|---|---|---|
| tt | 490.32 / 490.50 | 0.70 | 0.65 | 540.06 to 569.15 | no flip |
| ss | 509.72 / 509.50 | 0.63 | 0.63 | 539.00 to 569.55 | no flip |
| ff | 469.42 / 469.50 | 0.60 | 0.67 | 535.56 to 563.28 | no flip |
| sf | 481.29 / 481.50 | 0.61 | 0.65 | 482.81 to 513.38 | no flip |
| fs | 463.81 / 463.50 | 0.58 | 0.60 | none | no flip |

The hsnm and rsnm figures agree within 0.7 mV everywhere, so the rotated square of the snm bench is checked by a method that shares no code with it. For wsnm the noise sources find no flip in any of the 55 runs. Even 1.2 V of noise at both inputs does not bring the old '1' back, because PGL pulls Q to WBL far harder than PUR and PXR can pull it up, the case of the design review's R3. The five comparisons are listed misses in `tests/sim/misses.txt` with these figures.

## PX gate study

We repeated the plan's comparison of the three PX gate readings on two benches of our own, both on the schematic. `habsize/variant.tcl` derives the two rejected readings from the cell's netlist (`ppn10t_px_input`, PX gated by its own inverter's input, and `ppn10t_px_output`, PX gated by its own inverter's output), and each bench holds these two beside the cell itself, so all three carry the same sizes.

The node_x bench (`xschem/node_x_tb.sch`) sets each cell to a held '1' with a nodeset, checks the state and prints XL (vx). It then takes the hold butterflies of all three by forcing Q and QB, and its post script `habsize/node_x.tcl` prints each HSNM with the rotated-square routine. The write_read bench (`xschem/write_read_tb.sch`) writes '1' into each cell with a 2 ns WL pulse, starts a read 1 ns after WL falls, with RBL precharged, released and loaded with 16 fF, and prints Q when WL falls, XL when RWL crosses VDD/2 and the RBL droop 10 ns later. Both benches fail where a cell does not hold the state they set.

| PX gate | X in a held '1' (tt) | HSNM tt / sf | Written '1' at sf: Q at WL fall, droop 10 ns into a read 1 ns after the write | Verdict |
|---|---|---|---|---|
| inverter input (plain stacked inverter) | 1141 mV, so RD is on and a '1' reads as '0' | 499.8 / 477.1 mV | 1178 mV, RBL fully discharged | cannot be read |
| its own output | 231 mV | 359.8 / 308.2 mV | 728 mV, 80.6 mV (XL 546 mV at the read) | weak '1' |
| VSS (the cell) | 231 mV | 490.3 / 481.3 mV | 1182 mV, 30.0 mV (XL 464 mV at the read) | chosen |

Runs p1 and p2 of `runs/px_gate.md`. The figures match the plan's table within 1 mV for X and for the HSNM of the last two readings. The plain stacked inverter reads 7 mV higher at tt, and the own-output reading droops 81 mV where the plan had 66 mV. These runs confirm the VSS gate. It holds X where the own-output reading does, keeps 130 to 170 mV more HSNM, and leaves a full '1' on Q when WL falls.

One finding is new. Right after a write, XL of the VSS-gated cell is still at 464 mV at sf and only falls to its hold level of 229 mV in subthreshold, so a read 1 ns after the write droops RBL by 30 mV in 10 ns. That is inside the 50 mV of rbl_droop, but the droop bench reads a cell that has held its '1' for long, so the pattern bench, which reads each row in the cycle after it is written, is where this shows.

## Write trip

The write_trip bench (`xschem/write_trip_tb.sch`) holds the cell at '1' with WL high, WBLB and RBL at VDD and RWL low, and sweeps WBL down from VDD in 1 mV steps. vtrip is the WBL voltage at which Q falls through QB, and vtrip_0v9 comes from the same run after `alterparam vdd=0.9`. A nodeset puts Q at '1' at every dc point, because with both bitlines at VDD the cell is bistable and ngspice in HSPICE mode solves each point afresh. The deck checks that Q is high at WBL = VDD and prints `failed` otherwise, and where Q never flips the measure finds no crossing and the figure has no value. A higher vtrip is an easier write. The specification bounds vtrip nowhere, so `signoff/ppn10t.toml` declares it in two stretch rows of its own, write_trip and write_trip_0v9, without a bound: `signoff run` measures and prints them on the extracted cell at the five corners and gates nothing on them.

| Corner | vtrip (mV) | vtrip_0v9 (mV) |
|---|---|---|
| tt | 431.65 | 234.63 |
| ss | 420.64 | 227.60 |
| ff | 445.67 | 245.66 |
| sf | 508.63 | 317.58 |
| fs | 366.68 | 170.64 |

Extracted cell, nominal devices, run t1 of `runs/write_trip.md`. Over samples 1 to 10, vtrip spans 404.65 to 442.66 mV at tt and 340.67 to 379.67 mV at fs (run t2). The write is hardest at fs and easiest at sf. In the kit's models of these devices fs has the slow NMOS and the fast PMOS (fitted Vt of PGL 540 mV and of PUR 99 mV, against 479 and 239 mV at tt, from the hand bench of run t3), so PGL pulls weakest against the strongest pull-up there. Even so, WBL trips the cell at 367 mV at fs, so the missing wsnm at fs (Results above) comes from the shape of the gap and not from a weak write.

### Hand estimate

The flip comes when PGL pulls Q down to the switching point VM of the inverter that Q drives. We take square-law devices whose k and Vt come from two saturation currents of each device at the cell's sizes (|Vgs| of VDD/2 + 0.1 V and VDD, |Vds| = VDD, no body effect), from a single-device run at the corner.

| Device | Instance | k (uA/V2) | Vt (mV) |
|---|---|---|---|
| PG, nfet_01v8_lvt 0.63/0.35 | PGL | 292.0 | 478.7 |
| PD, nfet_01v8_lvt 0.84/0.35 | PDL | 415.4 | 490.8 |
| PU, pfet_01v8_lvt 0.42/0.35 | PUR | 56.0 | 239.3 |
| PX, pfet_01v8_lvt 0.84/0.35 | PXR | 116.0 | 248.2 |

1. VM is where PDL, with Q = QB = VM, sinks what PUL and PXL source through their stack plus what PGR passes from WBLB. That gives VM = 632.5 mV.
2. With Q at VM and QB still low (0.2 V), PUR and PXR in series source about 12 uA into Q. Both are in the linear region, and the node XR between them settles where their currents match.
3. PGL has its gate at VDD and its source on WBL. The WBL at which it sinks those 12 uA from Q at VM, in the linear region, is the trip estimate, 424.5 mV.

The schematic gives 433.66 mV at tt, 2% above the estimate. The command bench `hand` (`habsize/hand.tcl`) makes the single-device run and the estimate at any corner, and `tests/sim/hand.test` requires it to lie within 10% of the write_trip bench at tt (run t3). A figure off by a factor of 2 falls far outside that window. So does a factor of 2 in the strength of PGL (507 or 308 mV) or of the pull-up stack (320 mV for twice the strength), from `tclsh habsize/hand.tcl trip` with the constants above. The estimate is not sensitive enough to tell PGL from PDL, though: with PD's constants in place of PG's it gives 460 mV, 6% above the bench. The estimate holds at the other corners too, 421.2 against 422.63 mV at ss, 433.6 against 448.69 at ff, 476.5 against 510.62 at sf and 364.8 against 369.69 at fs.
