# PPN10T bitcell

The PPN10T cell stores a bit in two cross-coupled PPN inverters and reads it through a separate two-device stack, so a read never disturbs the storage nodes. Each inverter is a stack of two PMOS over one NMOS. The upper PMOS (PU) and the NMOS (PD) are gated by the inverter input, and the lower PMOS (PX) has its gate on VSS, so it is always on. The node between PU and PX is X. Writes are differential through PGL and PGR under WL. A read turns on RA with RWL, and RD, gated by XL, discharges RBL when Q holds '0'. With Q at '1', PU is off, PXL pulls XL down toward QB and RD, a higher-threshold nfet_01v8, stays off.

The cell is the one of "An improved read-assist energy efficient single ended P-P-N based 10T SRAM cell for wireless sensor network" (section 2), drawn here at 1.2 V on SKY130 with low-threshold storage devices. The paper leaves the gate of PX to its figure, and VSS was chosen by simulation, as the plan's PX gate table shows.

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
