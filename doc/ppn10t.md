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

The sizes are in `sizes/ppn10t.param`. `habsize first` set every device at 0.42 um wide but PX at 0.84 um, with lengths of 0.35 um (low-threshold) and 0.15 um (RA and RD), from the hand equations of `doc/sizing.md`. `habsize pick`, under the goal rsnm_3s and an area of at most 25 um², widened PD to 1.26 um (run pk1 of `runs/pick.md`). PX, RD and PD are set for the column's row rbl_droop_sf, a read of '1' 2 ns after its write at sf (runs ds1 to ds11 of `runs/droop_sf.md`). The studies below began from earlier sizes still, with PD at 0.84/0.35 and PG at 0.63/0.35, and each names the sizes it ran at.

## Sizes

| Device | First (W/L, um) | Picked (W/L, um) | Committed (W/L, um) |
|---|---|---|---|
| PD | 0.42/0.35 | 1.26/0.35 | 0.42/0.35 |
| PU | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| PX | 0.84/0.35 | 0.84/0.35 | 1.65/0.35 |
| PG | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| RA | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| RD | 0.42/0.15 | 0.42/0.15 | 0.42/0.50 |

At the sizes of `habsize first` the hold and read margin is lowest at fs, where the slow NMOS and the fast PMOS put the switching point of each inverter high. A wider PD pulls it down, and the sweep of run pk1 found the best worst-corner mean-3σ at 1.26 um, where sf and ff become the limiting corners.

The pick judges the bitcell alone. After a write of '1' over a '0', node XL starts at VDD and falls only through PXL, whose gate is on VSS, so the last part of its fall is in subthreshold. At sf PXL is a slow PMOS and XL15 is still near 0.5 V when the droop bench reads row 15 2 ns after its write, while RD, a fast NMOS there, conducts. At the picked sizes the worst of the 40 samples drooped 361.87 mV. XL15 at the read does not rank the samples, so the tail is RD's own mismatch (runs ds1 and ds2). A longer RD leaks less at that gate voltage and has less mismatch, and a wider PX pulls XL down faster. Both make the cell wider or taller, and PD gives its width back to keep the cell within 25 um². With RD at 0.42/0.50 um and PX at 1.65 um the worst sample droops 43.95 mV (run ds9), and the worst of 300 samples 47.85 mV, 2.1 mV inside the limit (run ds13). The hold margin is lowest at fs again, 48 mV below the picked sizes and 252 mV clear of its limit, and the read is 38% slower, at 15% of its limit.

| Row | Limit | Picked | Run | Committed | Run |
|---|---|---|---|---|---|
| hsnm, rsnm (mean-3σ) | ≥ 150 mV | 450.8 mV at sf | pk3 | 402.48 mV at fs | ds12 |
| wsnm (mean-3σ) | ≥ 150 mV | 454.4 mV at sf | pk3 | 462.35 mV at sf | ds12 |
| wsnm_nominal | ≥ 150 mV | 479.30 mV at sf | pk3 | 493.99 mV at sf | ds12 |
| read_delay | ≤ 1 ns | 0.11134 ns at fs | pk3 | 0.15353 ns at fs | ds12 |
| read_delay_nominal | ≤ 1 ns | 0.0591 ns at fs | pk3 | 0.08325 ns at fs | ds12 |
| rbl_droop (ff, 85 °C) | ≤ 50 mV | 30.34 mV | pk3 | 29.757 mV | ds12 |
| rbl_droop_sf (sf, 27 and 85 °C) | ≤ 50 mV | 361.87 mV at 27 °C | ds1 | 43.945 mV at 27 °C | ds12 |
| area | ≤ 25 um² | 23.501 um² | pk3 | 24.858 um² | ds12 |
| retention_0v6 (stretch, mean-3σ) | ≥ 0 mV | 53.4 mV at fs | pk3 | 18.06 mV at fs | ds12 |
| hsnm_0v9 (stretch, mean-3σ) | ≥ 150 mV | 263.5 mV at fs | pk3 | 208.99 mV at fs | ds12 |
| wsnm_0v9 (stretch, mean-3σ) | ≥ 150 mV | 368.2 mV at sf | pk3 | 365.45 mV at sf, 283.22 mV at fs on the rail line | ds12 |
| read_delay_0v9 (stretch) | ≤ 1 ns | 4.846 ns, two fs samples with no fall | pk3 | 4.0894 ns at fs, every sample falls | ds12 |
| rbl_droop_0v9 (stretch, ff, 85 °C) | ≤ 50 mV | 24.62 mV | pk3 | 25.277 mV | ds12 |

Run pk3 in `runs/pick.md` is the sign-off of the picked sizes, and ds1 and ds12 are in `runs/droop_sf.md`. At fs and 0.9 V every write square lies on the rail line, so that figure is an upper bound. The narrow PD costs most at the lowest supply: retention at 0.6 V keeps 18 mV at fs. The weak write access fault is still not caught (Weak write access study).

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

## Layout

`layout/ppn10t.tcl` draws the cell in Magic, 8.455 by 2.940 um, 24.858 um² at the present sizes (area row, at most 25 um²), and 6.835 by 2.760 um at those of `habsize first` (run l4 of `runs/layout.md`). RD's length adds to the height, and the widths of the PD and PX strips each add twice to the width. The n diffusion of the write access and read access devices ends 0.135 um below the top edge, half the 0.27 um diffusion spacing (difftap.3), so that two rows mirrored top to top abut. Before the column was drawn the margin was the implant's 0.125 um, and the cell was 2.750 um high, 18.796 um² at the sizes of `habsize first` and 21.106 um² at the starting ones. The storage core is mirrored about a vertical axis, with the n strips outside and the p strips in a shared n-well in the middle, and the read stack stands to the right. The devices of the two halves are mirror images, but the cross-coupling is not: Q drops down the left gap to a via stack and crosses to the right input contact on met2, while QB drops down the right gap and runs back on li along the gate row of PU inside the n-well. As first drawn, at the starting sizes, Q carried 16.7% more wiring capacitance than QB (run l1). A met1 strap over QB's li run, from the left input contact to midway between the p strip and the axis, adds capacitance to VDD and VSS, and at those sizes it brought the two within 1% (run l2). At the present sizes the strap overshoots. QB carries 6.6% more than Q, within the 10% that the cell allows, where without the strap Q would carry 11.1% more (run l3), and the strap's length has not been varied again. The strap also carries the QB probe label, so every port and probe is labelled on metal. With RD at 0.42/0.50 um and the other lengths as committed, the script is clean in DRC and LVS over a grid of 150 points: PG 0.42 to 1.26 um, PU 0.42 to 0.84 um and PD 0.42 and 0.84 um in steps of 0.21 um, and PX at 0.84, 1.05, 1.26, 1.47 and 1.65 um (run l4). The earlier grid, with RD at 0.15 um long, was not drawn again. With a narrow PG the WBLB column comes within met2 spacing of Q's via over the right input contact, so that via moves toward the axis, and the centre column widens when PU is nearly as wide as PX, to leave room for the n-well tap. At the sizes of `habsize first` Q and QB both carried 1.608 fF of wiring, at the sizes before the present ones (PD 1.26, PX 0.84 and RD 0.42/0.15 um) 1.638 and 1.641 fF (the extracted netlist of run pk3), and at the present sizes they carry 1.827 and 1.948 fF. Outside the grid, with PU at 0.42 um and PX narrower than 0.70 um, the second contact of the QB strap no longer fits between the two VDD met1 pads (met1.2), and so it is at PU 0.50 with PX 0.64. With lpu at 0.50 um or more the left input's poly contact leaves its li stub (li.5). The script draws these sizes all the same, and `habsize sweep` marks such points not clean (R24 and R27 of `doc/design_review.rst`).

| Node | Wiring C without the QB strap (fF) | With the QB strap, as drawn (fF) |
|---|---|---|
| Q | 1.782 | 1.827 |
| QB | 1.603 | 1.948 |
| Q against QB | +11.1% | -6.2% |

Run l3 of `runs/layout.md` at the present sizes, from signoff's extracted netlist, which is the one of the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`). At the starting sizes of runs l1 and l2 the same figures were +16.7% and -0.9%. Junction and gate capacitance are the same on both nodes and are not in the table.

## Static noise margins

A noise margin is read from a butterfly: curve A is QB while Q is forced, curve B is Q while QB is forced, both drawn in the (Q, QB) plane. We turn both by 45 degrees into

    u = (Q - QB) / sqrt(2)        v = (Q + QB) / sqrt(2)

and take, on each line of constant u that meets both curves, the separation D(u) = vA(u) - vB(u). D is the diagonal of the square whose opposite corners sit on the two curves, so the side of that square is D / sqrt(2). Every margin below is such a side, in mV. It is the DC noise that the cell tolerates at both inverter inputs at once (section 3.1.1 of the paper defines the read margin so), while the paper's section 3.1 speaks of the square's diagonal, which is sqrt(2) larger.

Where the curves cross, D changes sign. As u rises, D goes from negative to positive at a stable point and from positive to negative at the metastable point.

| Margin | Conditions | Figure |
|---|---|---|
| HSNM | WL and RWL low, WBL, WBLB and RBL at VDD | the smaller of the two lobes |
| RSNM | RWL high and RBL at VDD, WL low | the smaller of the two lobes |
| WSNM | WL high, WBL low, WBLB at VDD, the cell holding '1' | the smallest square across the gap, an upper bound where it lies on the rail line |

**Hold and read.** The butterfly must cross exactly once at a metastable point. The left lobe is the run of D > 0 just below that crossing, the right lobe the run of D < 0 just above it, each ending at its stable point. Parts of the curves beyond a stable point are no lobe. The side of the largest square in each lobe is max |D| / sqrt(2) over the lobe, and the margin is the smaller of the two. A butterfly with no metastable crossing holds one state only, and one with more than one has no two lobes to compare. In both cases there is no margin, and the routine says so instead of giving a number.

**Write.** While '0' is written into a cell holding '1', only the new state's lobe is left, and the curves cross once, at the new state (Q low, QB high, so u < 0). Where the old state's lobe stood there is a gap between the curves. WSNM is the side of the smallest square that fits in that gap, the customary butterfly write margin (section 3.1.2 of the paper). Seen from the new state, D rises to the lobe's largest square, its first local maximum, and the gap starts on that line. WSNM is the smallest D / sqrt(2) from that line to the last 45-degree line that meets both curves, which is where one of them ends at a rail.

Two shapes put the figure on the last line. Either D never falls after the new state, or it still narrows where a curve ends. The figure is then the square on that line, and the bench marks it with a line of its own (`wsnm_at_rail = 1`). Such a figure is an upper bound, because noise beyond the rail could close the curves further. An interior neck and a narrowing end give the smaller of the two, and the mark only when the end is the smaller. D must fall by 1 mV (of D) to count as a turn, so that steps of the sweep make no false peak.

The routine gives no figure in three cases:

- the curves cross again, so the old state survives the write;
- the single crossing is not on the side of the state being written (for the bench's write of '0', a crossing at Q - QB >= 0), which is a wrong bench;
- a curve file is broken (below).

The definition was changed once. At first WSNM was the narrowest turning point of the gap, and the routine failed where the gap still narrowed at the end of a curve. On this cell that left no figure at fs, where the fast PMOS lifts curve A away from the held-down Q (fs is the slow-NMOS, fast-PMOS corner and the write trip is lowest there, as the write trip section shows), and a model with a stronger PG failed where a weaker one passed (design review R8 and R9). Every figure that the first definition gave is unchanged, since there the narrowest turning point is already the smallest square up to the last line. Run w1 of `runs/snm.md` checked this on all 410 write butterflies of the extracted cell, 195 of which had a figure under the first definition.

Each curve file holds two columns (forced voltage, read voltage). The routine `habsize/snm.tcl` refuses a missing, empty or garbled file, a curve whose read voltage rises above an earlier point by more than the solver allows (below) or leaves the supply by more than a tenth of VDD (below -0.12 V or above 1.32 V at 1.2 V), and a forced axis that does not run from 0 to the run's VDD within half a step or that leaves out a point (a step over 1.5 times the median step). A cut-short sweep would otherwise end the gap early and give a passing figure (R10).

The curve decks (snm, snm_open, node_x) set `.option reltol=1e-5 vntol=1e-6`. ngspice stops the Newton iterations of a point once each node moves by less than reltol·|V| + vntol. That bounds the last step and not the distance from the true curve, but in the study below no point lay farther off than 0.97 of it. With each point within that bound, a point of a falling curve can lie at most twice the bound above any earlier point. The check therefore refuses a point more than 2·(1e-5·max(|V1|, |V2|) + 1e-6) above the lowest point before it: 26.0 uV near 1.2 V, 20.0 uV at 0.9 V and 2.0 uV near 0 V. Measured from the lowest point, a slow climb is caught as well as a single step. A test holds the three decks to the figures in `habsize/snm.tcl`. At ngspice's default reltol of 1e-3 a point near VDD may sit 1.2 mV off, and the 0.1 mV allowed before this rule stopped two Monte Carlo samples on the solver's own error (R25, study c1 of `runs/mc.md`):

| sample | curve | rise at reltol 1e-3 | same points at 1e-5 |
|---|---|---|---|
| tt, seed 110012 | output reading, QB forced | 139 uV at point 2 | falls 9.8 uV |
| sf, seed 110003 | output reading, QB forced | 757 uV at point 8 | falls 337 uV |

At 1e-5 both curves fall at every point. Against a run at reltol 1e-7 and vntol 1e-9, no point of the two samples' twelve curves is off by more than 11.5 uV, 0.92 of the bound there, 12.6 uV. At the default tolerances the worst point is off by 1.12 mV, 0.97 of its 1.16 mV.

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
| write_no_gap | trip 0.6 V | straight from 0.08 V at QB = 0 to 0 at QB = 1.2 V | WSNM 536 mV on the rail line | 536.0, marked |
| write_narrowing | gain 20, trip 0.6 V | as write_no_gap | lobe 534.4, WSNM 523.8 mV on the rail line | 534.4 / 523.8, marked |
| write_weak | trip 0.6 V | trip 0.6 V, top 0.7 V | none, the curves cross again | fails |

The hand figures go as follows.

*equal.* Curve A is flat at 1.2 V up to Q = 0.45 V and reaches 0 at Q = 0.75 V. Curve B is its mirror image. The upper-left eye is then the square from (0, 0.75) to (0.45, 1.2), whose corners are the knees of B and A, so its side is 450 mV. The lower-right lobe is the same square mirrored.

*right_smaller.* Curve A now has its knees at Q = 0.5 and 0.8 V, and B is as before, with its steep part Q = 3.0 - 4 QB between QB = 0.45 and 0.75 V. In the upper-left lobe the best square has its upper-right corner on A's knee (0.5, 1.2). Its lower-left corner lies on the same 45-degree line, Q - QB = -0.7, on B's steep part, where 3.0 - 5 QB = -0.7 gives (0.04, 0.74). The side is 0.5 - 0.04 = 460 mV. The other knee on that side, B's (0, 0.75), meets A at (0.45, 1.2) for a side of 450 mV, which is smaller. In the lower-right lobe, B's knee (1.2, 0.45) lies on Q - QB = 0.75, which meets A's steep part QB = 3.2 - 4 Q at (0.79, 0.04), for a side of 1.2 - 0.79 = 410 mV. A's knee (0.8, 0) meets B's vertical part at (1.2, 0.4), a side of 400 mV. The smaller lobe holds 410 mV, so SNM = 410 mV.

*left_smaller.* Moving B's trip instead of A's gives the same butterfly mirrored about Q = QB, so the lobes swap: 410 mV on the left and 460 mV on the right.

*write_gap.* The write access holds Q below 0.2 V, so B is vertical at Q = 0.2 V for QB up to 0.7 V, then falls to 0 at QB = 0.75 V. The lobe of the new state (Q = 0) is the square from (0, 0.75) to (0.45, 1.2), 450 mV as before. Moving on, D shrinks while both curves are steep, and grows again once B turns vertical, because A is not. The narrowest line is therefore the one through B's knee (0.2, 0.7), Q - QB = -0.5, which meets A's steep part at (0.5, 1.0). WSNM is 0.5 - 0.2 = 300 mV.

*write_no_gap.* Along B, v falls by 14/16 for each unit of u, while along A it rises (flat top) or falls by 0.6 (steep part, (gain - 1)/(gain + 1)). D therefore grows all the way to B's end at (0.08, 0), the rail line. That line, Q - QB = 0.08, meets A's steep part QB = 3.0 - 4 Q at (0.616, 0.536), so the square on it is 0.616 - 0.08 = 536 mV, and it is marked.

*write_narrowing.* With gain 20, A's knees are at Q = 0.57 and 0.63 V, and its steep part is QB = 12.6 - 20 Q. D rises to A's upper knee (0.57, 1.2), whose line Q - QB = -0.63 meets B at (0.0356, 0.6656), a lobe of 0.57 - 0.0356 = 534.4 mV. Beyond the knee A falls by 19/21 per unit of u, faster than B's 14/16, so D narrows up to the rail line through B's end (0.08, 0). That line meets A where 21 Q = 12.68, at (0.6038, 0.5238), for a square of 523.8 mV, marked.

*write_weak.* The write access holds Q below 0.7 V only, above the 0.6 V trip of A. The curves then cross at the new state (0, 1.2), at the metastable point (0.6, 0.6) and again at (0.7, 0.2), where A(0.7) = 0.2 and B(0.2) = 0.7, so the old state survives and there is no WSNM.

The tests also check the figures of the right_smaller case from 1 mV sweep steps, equal lobes for two mirrored tanh curves and tails beyond the stable points. Write separations given directly check two necks in both orders, an interior neck and the rail line 0.5 mV apart in both orders (each gives the smaller, marked only when it is the rail line), and a dip of D 0.1 mV short of the 1 mV turn and 0.1 mV past it (the rail square, then the neck).

### Model cell

The design review's R9 and R10 need write butterflies of a real cell shape, so `tests/cases/snm/make_model.tcl` types out the write curves of a square-law model of the cell in 5 mV steps. It takes Vt of 0.40 V for both types, k' of 175 uA/V2 (NMOS) and 50 uA/V2 (PMOS), the starting sizes of PU, PX and PD, and PG's strength as beta_PG / beta_PD. Each point is solved by bisection, with node X found by an inner bisection. The cases run from a write that fails to one that overpowers the pull-up outright:

| Case | PG / PD | Routine | Noise sources on the same model |
|---|---|---|---|
| model_pg0p075 | 0.075 | fails, the curves cross again | old '1' held, lost at 23.2 mV of noise |
| model_pg0p105 | 0.105 | 126.5 mV, interior neck | 126.4 mV |
| model_pg1p5 | 1.5 | 495.0 mV, interior neck | 495.0 mV |
| model_pg1p8 | 1.8 | 497.5 mV, interior neck | 497.4 mV |
| model_pg3p0 | 3.0 | 650.8 mV, on the rail line | 502.3 mV |
| model_pg9p0 | 9.0 | 699.5 mV, on the rail line | no flip up to 1.2 V |
| model_pg3p0_1mv | 3.0, 1 mV steps | 502.4 mV, interior neck | as model_pg3p0 |

The noise figures come from a closed-loop solution of the same model equations with equal DC noise at both inverter inputs, computed once in a separate script that the project does not keep, together with a dense resampling of the files that gave the routine's figures to 0.1 mV. They are the second calculation for this table, and the tests hold the routine's figures.

As PG grows from 1.5 through 1.8, 3.0 and 9.0 (1, 1.2, 2 and 6 times), the figure never falls and never fails (R9). The cut-short files, model_pg0p075 with Q(QB) starting at QB = 0.40 V and model_pg0p105 starting at 0.20 V, would give 292.3 and 209.0 mV from the rail line of the cut file, hiding a failed write and a figure below 150 mV. The routine refuses both (R10).

Where the neck is interior, the two methods agree within 0.1 mV. At PG = 3.0 they do not. In 5 mV steps the neck, 2.7 mV of D deep, falls between sweep points, D never falls, and the rail square of 650.8 mV stands in for a true margin near 502 mV. The same model in 1 mV steps shows the neck and gives 502.4 mV. This is a listed miss of the unit tests (`snm-write-model-step`). The snm bench sweeps in 1 mV steps, and the reviewer's "rises all the way" at PG = 2.5 is likely the same sampling effect, since in finer steps this model keeps a shallow neck up to PG of about 7.2.

## The snm bench

The testbench `xschem/snm_tb.sch` holds one instance of the cell and two forcing sources on the probe ports Q and QB, each behind a resistor that the control section switches between 1 mOhm (forcing) and 1 TOhm (released). For each mode it sweeps Q from 0 to VDD in 1 mV steps and writes QB, then sweeps QB and writes Q, both from the same instance, so both halves of a butterfly see the same mismatch sample. It runs hold, read and write at 1.2 V, then again at 0.9 V after `alterparam vdd=0.9` and `reset`, and hold alone at 0.6 V. A run keeps its mismatch sample across `reset`. The curves go to `snm_MODE_SUPPLY_q.txt` and `..._qb.txt` in the run folder, and the post script `tclsh habsize/snm.tcl bench` prints hsnm, rsnm, wsnm, hsnm_0v9, rsnm_0v9, wsnm_0v9 and hsnm_0v6 in mV, with wsnm_at_rail and wsnm_0v9_at_rail (1 where the write figure is the square on the rail line). Each figure stands alone. A margin that the butterfly does not have, or a missing or broken curve file, prints that figure as `failed` with its reason, which leaves its row without a value and the other figures as they are. Since the files are named by supply, the deck stops with exit code 3 when the run does not start at 1.2 V (as `signoff sim ... --at vdd=0.9` would start it), and signoff voids the run. `make benches` netlists the testbench into `build/benches/snm.spice`, and signoff gives it the extracted cell.

## Results

Runs s1 and s4 of `runs/snm.md` measured the extracted cell with the starting sizes at five corners, nominal and with 40 mismatch samples each, and the tables below are theirs. Run s6 repeats them at the sizes of `habsize first`: hsnm and rsnm 403.9 mV at fs and wsnm 462.5 mV at sf, mean-3σ, every binding row still met. Run s4 took the write figures with the present definition. After the QB strap of the layout, a sign-off run of the same rows gave the same figures to the last digit (run l2 of `runs/layout.md`).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| hsnm | mean-3σ at least 150 mV | 444.8 mV | fs | met |
| rsnm | mean-3σ at least 150 mV | 444.8 mV | fs | met |
| wsnm | mean-3σ at least 150 mV | 476.4 mV | sf | met |
| wsnm_nominal | at least 150 mV | 503.82 mV | sf | met |
| retention_0v6 (stretch) | mean-3σ at least 0 mV | 41.1 mV | fs | met |
| wsnm_0v9 (stretch) | mean-3σ at least 150 mV | 385.8 mV | sf | met |

RSNM equals HSNM in every run, as the paper expects of a read-decoupled cell (section 2.1), because RWL reaches only RA.

| Corner | wsnm nominal (mV) | wsnm mean-3σ (mV) | Samples on the rail line, 1.2 V / 0.9 V |
|---|---|---|---|
| tt | 558.68 | 533.2 | 0 / 40 |
| ss | 559.47 | 532.5 | 0 / 40 |
| ff | 552.92 | 528.3 | 0 / 40 |
| sf | 503.82 | 476.4 | 0 / 9 |
| fs | ≤ 599.15 | ≤ 573.4 | 40 / 40 |

The write access holds Q below 0.04 to 0.09 V over the whole sweep of QB, so curve B hardly leaves the QB axis. At tt, ss, ff and sf the separation turns up again before the end of B, and WSNM is an interior neck of 479 to 575 mV. At fs it still narrows where B ends, so every figure there is the square on the rail line and counts as an upper bound. The worst corner, sf, has no marked sample at 1.2 V, so the row's figure rests on interior necks alone. The weak write access fault (PG at 0.42/0.70) leaves 422 to 476 mV at the five corners (run s5), as R1 foresaw, so it is not caught.

The project rows wsnm_at_rail and wsnm_0v9_at_rail count the marked samples of the sign-off's own runs, and the datasheet, `doc/datasheet/ppn10t.md`, prints them beside each corner's write trip. At the committed sizes, in the sign-off run that the datasheet names, every sample at fs is on the rail line at 1.2 V and none at the other corners, so wsnm at fs is an upper bound and the row's worst corner, sf, rests on interior necks. At 0.9 V every sample is marked at tt, ss, ff and fs, and none at sf.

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
| fs | 463.81 / 463.50 | 0.58 | 0.60 | ≤ 582.86 to 611.26 | no flip |

The hsnm and rsnm figures agree within 0.7 mV everywhere, so the rotated square of the snm bench is checked by a method that shares no code with it. For wsnm the noise sources find no flip in any of the 55 runs. Even 1.2 V of noise at both inputs does not bring the old '1' back, because PGL pulls Q to WBL far harder than PUR and PXR can pull it up, the case of the design review's R3. The five comparisons are listed misses in `tests/sim/misses.txt` with these figures. At fs every square lies on the rail line, so fs is the rail-bounded case of the design review's R11, and with no flip its upper bound cannot be checked there (run m2 of `runs/snm.md`).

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

## Node X trend study

The paper ("An improved read-assist energy efficient single ended P-P-N based 10T SRAM cell for wireless sensor network", section 2.1 and Table 2) finds that node X in a read of '1' falls as PM0 and PM3 grow, and that X stays at VDD in a read of '0'. Its PM0 is our PU and its PM3 our PX. We repeated the width grid on our cell, whose PX has its gate on VSS. The study is compared with the paper and printed, not gated.

The node_x bench reads the cell as well as holding it. After the hold butterflies it raises RWL, with RBL, WBL and WBLB at VDD and WL low, and prints XL of the cell holding '1' (vx) and of a second copy of the cell that a nodeset puts in '0' (vx0, instance xvss0), at 1.2 V and then, after `alterparam vdd=1.0` and `reset`, at the paper's 1.0 V from the same sample (vx_1v0, vx0_1v0). Before it prints, it checks the supply, the read lines and both stored states, and where any is wrong it prints the figure as failed with a reason.

### Widths

PU takes 1, 2 and 3 times 0.42 um and PX 1, 3 and 5 times, the multiples of the paper's 120 nm. Figures are in mV, on the schematic at tt and 27 °C with the other sizes of `sizes/ppn10t.param`, and the paper's are at 1 V in 45 nm (run x2 of `runs/node_x.md`, table printed by `runs/node_x_table.tcl`).

| PU (um) | PX (um) | Paper's PM0 / PM3 (nm) | vx 1.2 V | vx 1.0 V | Paper's read '1', 1 V | vx0 1.2 V | vx0 1.0 V | Paper's read '0', 1 V | Area (um²) |
|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.42 | 120 / 120 | 236.0 | 204.2 | 38.12 | 1200.0 | 1000.0 | 1000.0 | 22.04 |
| 0.42 | 1.26 | 120 / 360 | 217.9 | 187.8 | 35.23 | 1200.0 | 1000.0 | 1000.0 | 25.82 |
| 0.42 | 2.10 | 120 / 600 | 199.9 | 170.3 | 34.32 | 1200.0 | 1000.0 | 1000.0 | 30.46 |
| 0.84 | 0.42 | 240 / 120 | 232.8 | 201.0 | 36.88 | 1200.0 | 1000.0 | 1000.0 | 23.61 |
| 0.84 | 1.26 | 240 / 360 | 214.9 | 184.8 | 35.31 | 1200.0 | 1000.0 | 1000.0 | 25.07 |
| 0.84 | 2.10 | 240 / 600 | 196.8 | 167.3 | 34.48 | 1200.0 | 1000.0 | 1000.0 | 29.71 |
| 1.26 | 0.42 | 360 / 120 | 245.6 | 213.7 | 36.88 | 1200.0 | 1000.0 | 1000.0 | 25.93 |
| 1.26 | 1.26 | 360 / 360 | 227.0 | 196.9 | 35.51 | 1200.0 | 1000.0 | 1000.0 | 25.93 |
| 1.26 | 2.10 | 360 / 600 | 209.0 | 179.4 | 34.73 | 1200.0 | 1000.0 | 1000.0 | 29.71 |

All nine points are drawn by `layout/ppn10t.tcl`, but PU 0.42 with PX 0.42 is not legal. There the met1 pad at the end of the QB strap comes 0.11 to 0.12 um from the met1 of the VDD contacts below it, against 0.14 um (met1.2), in both Magic's and the kit's KLayout rules. The other eight, PU 1.26 with PX 2.10 among them, are clean in both (run x4). LVS was not run on the grid points.

**PX.** vx falls as PX grows, as the paper finds. At PU 0.42 it falls from 236.0 to 199.9 mV at 1.2 V and from 204.2 to 170.3 mV at 1.0 V, where the paper's falls from 38.12 to 34.32 mV. The fall is about ten times the paper's, and it is about 36 mV at every PU.

**PU.** vx does not fall as PU grows. At every PX and both supplies it dips by about 3 mV from 0.42 to 0.84 um and rises by 12 to 13 mV to 1.26 um, so the widest PU gives the highest X. The paper's own table shows X falling with PM0 only at its narrowest PM3 (38.12, 36.88, 36.88 mV), and rising slightly at 360 and 600 nm (35.23 to 35.51 mV, 34.32 to 34.73 mV), so its statement holds for PM3 and, for PM0, only in part.

Both trends follow from how X is held in a read of '1'. Q is high, so PU is off, and QB is low. PX, with its gate on VSS, conducts whenever X is above QB, so X settles where PX's subthreshold current equals PU's off current. X therefore sits about 0.2 V above QB, near the zero-bias threshold of the LVT pfet (0.24 to 0.29 V) but well below PX's own threshold, which the n-well at VDD raises to 0.45 to 0.48 V. In that region PX's current rises a decade for every 70 mV of X, so X moves by 70 mV times the log of the ratio of the two currents:

- A wider PX carries the same leakage at a lower X. From 1.26 to 2.10 um its current grows 1.8 times, and X falls 18 mV. From 0.42 to 1.26 um it grows only 1.8 times too, because the narrow device has a lower threshold, and X again falls 18 mV.
- A wider PU leaks more and lifts X. The 0.42 um PU, however, has a threshold 42 mV below that of the 0.84 um one and leaks 2.06 nA against 1.86 nA, so X first falls slightly. From 0.84 to 1.26 um the leakage grows 1.5 times and X rises 12 mV.

This reckoning, with the device currents of run x5, gives all nine points of the table within 0.4 mV. At 1.0 V, X is about 30 mV lower, mainly because the n-well is 0.2 V lower, so PX's threshold falls by 33 to 37 mV and it carries 2.2 to 2.3 times the current at the same X. The paper gives its X, 34 to 38 mV, without the bias of its PM3, so we explain only our own level.

In a read of '0' our cell agrees with the paper. X is at VDD within 0.1 uV at every point and both supplies. PU is fully on, and PX joins X to QB, which is at VDD too, so no current flows through either and the widths have nothing to act on.

### Spread

At PU 0.42 and PX 0.84, the paper's 1:2 ratio, 40 mismatch samples with seeds 1 to 40 give the following (run x3, σ with n-1). The paper's Fig. 5 has 1000 samples at 1 V.

| Figure | Supply | Samples | Mean (mV) | σ | ±3σ | Lowest to highest (mV) | Paper's ±3σ, 1 V |
|---|---|---|---|---|---|---|---|
| vx | 1.2 V | 40 | 226.47 | 28.16 mV | 84.47 mV | 173.25 to 284.63 | not given |
| vx_1v0 | 1.0 V | 40 | 196.08 | 27.66 mV | 82.99 mV | 143.95 to 253.30 | 7.628 mV |
| vx0 | 1.2 V | 40 | 1199.999937 | 3.4 nV | 10.2 nV | 1199.999929 to 1199.999945 | not given |
| vx0_1v0 | 1.0 V | 40 | 999.999926 | 4.5 nV | 13.5 nV | 999.999916 to 999.999936 | 45.26 nV |

In a read of '0' the spread is a few nanovolts, as in the paper, since no current flows (±3σ of 10 and 14 nV against 45.26 nV). In a read of '1' it is 83 mV at 1.0 V, eleven times the paper's 7.628 mV. X is set by the ratio of two subthreshold currents, each exponential in its own device's threshold, so X follows the difference between the thresholds of PU and PX nearly one for one, and the mismatch of two small devices appears in full. With 40 samples a σ is known to about ±11 %, and the bench prints vx0 to 1 nV, so its σ is resolved only coarsely.

### Not run

The study is at tt and 27 °C on the schematic only, with mismatch at one point. `habsize sweep` runs only benches that a specification row of the cell names, so the project row node_x_read1 of `signoff/ppn10t.toml` prints vx on the extracted cell at the five corners (228.91 to 237.66 mV in the sign-off run that the datasheet names) and makes node_x a bench of the bitcell for the sweep. LVS was not run on the grid points. The study's sweeps came before `habsize sweep` ran drc on each point, so their tables give the illegal point an area like any other. The two rejected PX gate readings are held in the bench but not read, so their X in a read is not printed.

## Write trip

The write_trip bench (`xschem/write_trip_tb.sch`) holds the cell at '1' with WL high, WBLB and RBL at VDD and RWL low, and sweeps WBL down from VDD in 1 mV steps. vtrip is the WBL voltage at which Q falls through QB, and vtrip_0v9 comes from the same run after `alterparam vdd=0.9`. A nodeset puts Q at '1' at every dc point, because with both bitlines at VDD the cell is bistable and ngspice in HSPICE mode solves each point afresh. The deck checks that Q is high at WBL = VDD and prints `failed` otherwise, and where Q never flips the measure finds no crossing and the figure has no value. A higher vtrip is an easier write. The specification bounds vtrip nowhere, so `signoff/ppn10t.toml` declares it in two stretch rows of its own, write_trip and write_trip_0v9, without a bound: `signoff run` measures and prints them on the extracted cell at the five corners and gates nothing on them.

| Corner | vtrip, starting sizes (mV) | vtrip_0v9, starting sizes (mV) | vtrip, committed sizes (mV) | vtrip_0v9, committed sizes (mV) |
|---|---|---|---|---|
| tt | 431.65 | 234.63 | 399.65 | 214.63 |
| ss | 420.64 | 227.60 | 391.62 | 210.61 |
| ff | 445.67 | 245.66 | 417.66 | 228.65 |
| sf | 508.63 | 317.58 | 498.61 | 316.59 |
| fs | 366.68 | 170.64 | 319.67 | 140.63 |

Extracted cell, nominal devices, run t1 of `runs/write_trip.md` at the starting sizes and the sign-off run ds12 of `runs/droop_sf.md` at the committed ones, where PG is narrower and PX wider, and every trip is 1 to 47 mV lower. Over samples 1 to 10, vtrip spans 404.65 to 442.66 mV at tt and 340.67 to 379.67 mV at fs (run t2). The write is hardest at fs and easiest at sf. In the kit's models of these devices fs has the slow NMOS and the fast PMOS (fitted Vt of PGL 540 mV and of PUR 99 mV, against 479 and 239 mV at tt, from the hand bench of run t3), so PGL pulls weakest against the strongest pull-up there. Even so, WBL trips the cell at 367 mV at fs. The butterfly ranks fs the other way, with the highest WSNM of the five, on the rail line (Results above). Its square is set by how far curve A, the inverter that Q drives with PGR pulling QB up, stays from the held-down Q, and the fast PMOS at fs lift curve A. vtrip instead sets PGL directly against the pull-up of Q, so the two figures answer different questions.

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

The schematic gives 433.66 mV at tt, 2% above the estimate. The command bench `hand` (`habsize/hand.tcl`) makes the single-device run and the estimate at any corner, and `tests/sim/hand.test` requires it to lie within 10% of the write_trip bench at tt (run t3). A figure off by a factor of 2 falls far outside that window. So does a factor of 2 in the strength of PGL (507 or 308 mV) or of the pull-up stack (320 mV for twice the strength), from `tclsh habsize/hand.tcl trip` with the constants above. The estimate is not sensitive enough to tell PGL from PDL, though: with PD's constants in place of PG's it gives 460 mV, 6% above the bench. The estimate holds at the other corners too, 421.2 against 422.63 mV at ss, 433.6 against 448.69 at ff, 476.5 against 510.62 at sf and 364.8 against 369.69 at fs. At the sizes of `habsize first` it read 365.4 against 411.7 mV at tt, 11.2% low, and `hand-against-bench` was a listed miss (run m3 of `runs/snm.md`). Step 2 holds QB at 0.2 V, but with PD no wider than PG, PGR lifts QB further before the flip and PUR sources less. At the picked sizes, with PD three times as wide as PG, it read 347.3 against 373.6 mV, 7.0% low, and the test passed (run pk5 of `runs/pick.md`). At the committed sizes PD is as narrow as PG again, and the estimate reads 341.8 against 402.6 mV, 15.1% low, so `hand-against-bench` is a listed miss of `tests/sim/misses.txt` once more.

## Weak write access study

The weak write access fault cuts PG to 0.42/0.70 um, half the committed W/L of 1.20, and must fail wsnm_nominal (at least 150 mV at the five corners, nominal devices). It does not, because PG still overpowers the PU and PX stack by far. With the fault, wsnm_nominal is 458.06 mV at sf and 399.13 mV at fs, the fs figure on the rail line, and at most 475.49 mV over the five corners (run s12 of `runs/snm.md`). This study asks at which PG strength the figure would fall to 150 mV, first by the square-law model and then by a length sweep, at sf and fs. With runs s5 and s7 it is the third recorded attempt at the fault (design review R15).

We look at the two skewed corners. fs has the slow NMOS and the fast PMOS, so PG is weakest against the pull-up there and the write trip is lowest (see Write trip). sf is the reverse, and at the committed sizes it holds the lowest interior write figure, 493.99 mV (run s12).

### By the model

The hand estimate's single-device run at the corner gives k and Vt of PG, PD, PU and PX at the committed sizes (see Hand estimate). We put these constants into the square-law cell of the Model cell section, solve its write butterfly in 1 mV steps with PG's k multiplied by a strength s, and take WSNM with the snm routine. `::habsize::hand::weakest` then finds the least strength whose WSNM is at least 150 mV. In square law k goes with W/L at a fixed Vt, so a strength s stands for PG 0.42 um wide and 0.35/s um long.

| Corner | Model WSNM, PG 0.42/0.35 | Strength at 150 mV | Length by W/L | W/L | Length with PG's own constants | W/L |
|---|---|---|---|---|---|---|
| sf | 478.68 mV | 0.266 | 1.32 um | 0.319 | 1.90 um | 0.221 |
| fs | 501.94 mV | 0.425 | 0.82 um | 0.510 | 1.25 um | 0.336 |

Run s13 of `runs/snm.md`. The real device does not lose strength as W/L. At 0.35 um it is held back by velocity saturation, so at 0.70 um it keeps 0.63 of its k at sf and 0.57 at fs rather than half, and at the crossings its Vt has moved by about 40 mV (up at sf, down at fs). With PG's constants taken from a device run at each length, the model reaches 150 mV between 1.89 and 1.90 um at sf and between 1.24 and 1.25 um at fs.

So the model gives a length, but not one to use. By W/L it puts the length at 58% (sf) and 60% (fs) of the schematic sweep's, and even with the device's own constants it stays 9% (fs) and 17% (sf) short. The model has no body effect and no conduction below threshold, which may account for the rest, but that was not traced. The model does get the order of the corners right, with fs reaching 150 mV at the shorter length.

### By the length sweep

`habsize sweep` varied lpg with wpg at 0.42 um, on the schematic at sf and fs, from the committed 0.35 um in steps of 0.35 um and then in 0.01 um steps around each crossing (run s11). The study's sweeps are written under the study folder, so pick and the datasheet never read them. We then repeated the lengths around each crossing, the committed length and the fault's own length on the extracted cell with `signoff sim` in a copy of the project whose size file held that length (run s12). A figure marked ≤ lies on the rail line and is an upper bound (design review R11).

| lpg (um) | W/L | sf, schematic (mV) | fs, schematic (mV) | sf, extracted (mV) | fs, extracted (mV) |
|---|---|---|---|---|---|
| 0.35 | 1.20 | 491.93 | ≤ 551.48 | 493.99 | ≤ 549.25 |
| 0.70 (the fault) | 0.60 | 457.45 | ≤ 416.87 | 458.06 | ≤ 399.13 |
| 1.05 | 0.40 | 418.71 | ≤ 253.20 | | |
| 1.30 | 0.323 | | 170.13 | ≤ 375.91 | 147.51 |
| 1.37 | 0.307 | | 149.60 | ≤ 361.93 | 127.86 |
| 1.40 | 0.30 | ≤ 362.84 | 141.14 | ≤ 355.81 | 119.76 |
| 1.75 | 0.24 | ≤ 289.13 | 56.59 | | |
| 1.86 | 0.226 | | sweep stops | | |
| 1.97 | 0.213 | | | ≤ 216.66 | write fails |
| 2.10 | 0.20 | ≤ 198.70 | | | |
| 2.20 | 0.191 | ≤ 170.67 | | ≤ 149.48 | write fails |
| 2.28 | 0.184 | ≤ 149.33 | | ≤ 129.35 | write fails |
| 2.80 | 0.15 | 49.65 | | | |
| 3.15 | 0.133 | write fails | | | |

The length at which wsnm falls to 150 mV:

| Corner | Schematic (run s11) | Extracted (run s12) |
|---|---|---|
| sf | 2.28 um, W/L 0.184 | 2.20 um, W/L 0.191 |
| fs | 1.37 um, W/L 0.307 | 1.30 um, W/L 0.323 |

fs gets there first, at 3.7 times the committed length on the extracted cell, where the cell is 31.20 um². At 1.29 um the extracted cell still meets the row at fs, by 0.40 mV. Near the crossings the extracted cell reads 20 to 24 mV below the schematic, while at 0.70 um it reads 0.61 mV above at sf and 17.74 mV below at fs. The cause of that difference was not traced.

A write that the old state survives fails the routine and stops the sweep. At sf the figure runs down to 1.18 mV at 3.14 um, and the write fails from 3.15 um. At fs the write at 0.9 V fails first, from 1.86 um, where wsnm at 1.2 V is still 34.70 mV, so the sweep stops there. On the extracted cell at fs the 0.9 V write fails from 1.81 um, and the 1.2 V write gives 0.21 mV at 1.96 um and fails from 1.97 um.

The layout script draws every length up to 3.50 um. The cell grows in height by about the added length, 0.85 um² for each 0.1 um past 0.70 um, from 24.86 um² at 0.35 um to 49.80 um² at 3.50 um. The fault's own layout is 26.13 um², past the 25 um² of the area row, though area is not the row that the fault's entry names. Signoff's drc passes at every length drawn, but LVS was not run at these lengths. tt, ss and ff were not run by the model or the sweep, and by the extracted repeat only at 0.35 and 0.70 um.

### Conclusion

The fault is out of reach of this cell without weakening its write. With PG at 0.42/0.70 um, wsnm_nominal stays at 399.13 mV or more over the five corners, and its lowest figure, at fs, is on the rail line (run s12). It falls to 150 mV only with PG at 0.42/1.30 um at fs on the extracted cell, 3.7 times the committed length where the fault doubles it, and at 0.42/2.20 um at sf. A committed PG weak enough for a doubled length to reach that point would weaken the cell's own write, and no size is changed to make the fault catchable. The fault therefore stays on the pending list with these figures.

## Hold leakage

The leak bench (`xschem/leak_tb.sch`) holds the extracted cell with WL and RWL low and WBL, WBLB and RBL at VDD. It writes '0' with a 2 ns WL pulse and holds it for 60 us, then writes '1' and holds it for 60 us more. At the end of each hold it takes Q and QB and the current drawn from VDD and the three bitline sources, and writes them to `leak.txt`. Its post script `habsize/leak.tcl` fails the run when a state is not held (Q and QB on the wrong sides of 10% and 90% of VDD) or when the current moved by more than 1% over the last 10 us of the hold, and prints ileak_0, ileak_1 and their larger, ileak, in pA.

Two settings of the deck matter at this level. The trapezoidal rule left the source currents ringing by about 20 nA through the hold, against 1.8 nA held, so the deck integrates with Gear. ngspice's default gmin of 1 pS across each junction added about 9 pA at tt and 25 °C, so the deck sets it to 1 fS. Both figures are from run lk1, at the sizes before the present ones. The holds are long because a node X settles in subthreshold after a write. At sf and 25 °C the C dV/dt that XL draws from VDD after the write of '1' takes 60 us to fall within 0.1% of the held current, so the bench reads that state 0.1% high (run lk4).

| Corner | 25 °C | 50 °C | 75 °C | 100 °C | 125 °C |
|---|---|---|---|---|---|
| tt | 1,856 | 6,791 | 19,328 | 45,146 | 90,466 |
| ss | 49.9 | 267.7 | 1,090 | 3,534 | 9,480 |
| ff | 36,664 | 86,513 | 170,874 | 294,952 | 459,578 |
| sf | 9.736 | 57.28 | 268.8 | 1,028 | 3,282 |
| fs | 114,380 | 211,732 | 345,802 | 514,292 | 713,340 |

ileak in pA per cell, extracted cell, nominal devices, from the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`), which runs the leak bench as run lk1 of `runs/leak.md` did. The two states differ by at most 0.11% (sf, 125 °C), because the cell is mirror-symmetric and the read stack leaks well under 1 pA either way. The corners rank by the PMOS. fs, with the fast PMOS, leaks most, and sf, with the slow PMOS, least, four decades apart at 25 °C. The upper pull-up of the inverter whose input is high (PUL over a '1', PUR over a '0') is a pfet_01v8_lvt with its gate at VDD, and it carries nearly all of the current, through PX and the on pull-down to VSS. The low-threshold NMOS devices that are off (one PG and one PD) leak under 1 pA at tt and 25 °C.

### Hand check

The device decks of `habsize first` also print ioff, the drain current at Vgs = 0 and |Vds| = VDD at the cell's sizes. In hold, one PG, one PD, one PU and RA are off with about VDD across them, in either state. Their sum at tt and 25 °C is

| Device | Size (um) | ioff (pA) |
|---|---|---|
| PG, nfet_01v8_lvt | 0.42/0.35 | 0.248 |
| PD, nfet_01v8_lvt | 0.42/0.35 | 0.248 |
| PU, pfet_01v8_lvt | 0.42/0.35 | 2,178.3 |
| RA, nfet_01v8 | 0.42/0.15 | 0.028 |
| **sum** | | **2,178.8** |

against 1,855.8 pA from the bench, 1.17 times as much (run lk3). The difference is PU's drain voltage. In the cell PU sees VDD less node X, 0.99 V, and the same device gives 1,855.3 pA at that Vds. `tests/sim/leak.test` requires the hand sum and the bench within a factor of 1.5 of each other, both ways, so a bench that reads twice or half as much fails.

## 16-cell column

`layout/ppn10t_col16.tcl` places the bitcell's GDS 18 times: rows 0 to 15 from the bottom up, between a dummy row below and one above, whose WL and RWL are tied to VSS. Every other place is flipped, so rows meet top to top, where the bitline diffusions of the two rows end 0.27 um apart, and VDD to VDD, where the rails merge. WBL, WBLB and RBL run through on met2 by abutment. The script draws only wiring, ties and labels: port stubs at the ends of the word line tracks, a 0.4 um met2 VSS strap right of the cells reached by via1 from each row's VSS track, a 0.5 um met1 VDD strap beyond it reached by the rails under the met2 strap, and in each dummy a met1 block joining its WL, RWL and VSS tracks. It reads where the bitcell's outline, rails, tracks, bitlines and probes lie from `build/layout/ppn10t.abstract`, which `layout/ppn10t.tcl` writes beside its GDS, so it holds no coordinate of the cell. The column is 9.655 by 52.920 um (510.94 um²). Its schematic, `xschem/ppn10t_col16.spice`, and its symbol are typed out by `xschem/ppn10t_col16.tcl`. It is clean in DRC and LVS, and its extraction carries 173.51 fF of wiring (run a3 of `runs/array.md`, and the same in the sign-off run of commit b2fa6bc, run ds12 of `runs/droop_sf.md`).

| Port | Direction | Where | Function |
|---|---|---|---|
| WL0 to WL15 | in | met1, left edge | write word line of row N |
| RWL0 to RWL15 | in | met1, left edge | read word line of row N |
| RBL | inout | met2, bottom edge | read bitline of the 18 read stacks |
| WBL, WBLB | inout | met2, bottom edge | write bitlines |
| VDD | supply | met1 strap, right edge | 1.2 V |
| VSS | supply | met2 strap, bottom edge | ground |

Each row's Q and QB are also named in the top cell, as q0 to q15 and qb0 to qb15, without being ports. The benches check them, and a name in the top cell survives in the extraction of a layout that fails LVS, as the opened RBL contact does, so that fault is judged by its read and not by a probe that no longer resolves.

The column is extracted with `parasitics = "c"`. The RBL wire is 204 squares of met2, 25 to 30 Ω, about 0.2 ps on its 15.6 fF. An extraction with `"rc"` reads 2 to 4% slower (1.4 to 2.0 ps) at the five corners, through the contacts of the read stack rather than the wire, and costs twelve times the run time, which the CI budget cannot carry for 205 read runs (run c8, and run c4 at the earlier sizes).

### Read and droop benches

Both testbenches (`xschem/read_tb.sch`, `xschem/droop_tb.sch`) write the column's states with write phases of their own and check them before the read, never with `.ic`, which ngspice ignores on a name that does not resolve (design review R5). Rows 0 to 14 share one write word line source, and row 15, the row farthest from the RBL port, is the accessed row.

| Time (ns) | Read bench | Droop bench |
|---|---|---|
| 1.0 to 3.1 | all rows written '0' (WBL low) | all rows written '1' (WBLB low) |
| 4.0 to 6.1 | all rows written '1' (WBLB low) | all rows written '0' (WBL low) |
| 7.0 to 9.1 | row 15 written '0' | row 15 written '1' |
| 10.0 | each row's Q and QB checked | the same |
| 10.5 | RBL precharge switch opens | the same |
| 11.0 | RWL15 rises with a 10 ps edge | the same |
| end | 16.0 | 21.5 |

Each row's last write flips it, so a write that does not happen leaves a state that the check finds wrong, even where the operating point had put the row in the right one. A row whose Q and QB do not differ by 0.8 VDD the right way, or whose node has no value, prints an `Error:` line and no figure, and signoff fails the run. A probe starts from -1 V, since a failed `meas` leaves its vector as it was. tread is RWL15 crossing VDD/2 to RBL crossing VDD - 50 mV, and an RBL that does not fall within 5 ns prints tread as failed. droop is RBL when RWL15 reaches VDD (11.01 ns) less RBL 10 ns after RWL15 crossed VDD/2 (design review R4), and the droop bench also prints crbl, the RBL capacitance at 1 MHz through the precharge source. Each bench runs again at 0.9 V after `alterparam` and `reset`, from the same sample, for tread_0v9 and droop_0v9. `tests/sim/bench_states.test` runs six broken copies of the two decks: a Q or QB probe under a name that does not resolve, the write data swapped so that every row holds the other state, and the last write of row 15 (read) or of rows 0 to 14 (droop) left out. All six fail in signoff, and the unchanged deck passes.

### Results

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| read_delay | every sample at most 1 ns | 0.15353 ns | fs, sample 31 | met |
| read_delay_nominal | at most 1 ns | 0.08325 ns | fs | met |
| rbl_droop | every sample at most 50 mV | 29.757 mV | ff, 85 °C, sample 38 | met |
| rbl_droop_sf | every sample at most 50 mV | 43.945 mV | sf, 27 °C, sample 16 | met |
| read_delay_0v9 (stretch) | every sample at most 1 ns | 4.0894 ns | fs, sample 31 | not met: 3 samples at ss and 9 at fs over 1 ns |
| rbl_droop_0v9 (stretch) | every sample at most 50 mV | 25.277 mV | ff, 85 °C, sample 38 | met |

From the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`), extracted column, 40 samples at each corner. rbl_droop_sf reads row 15 at sf, 27 and 85 °C, 2 ns after its write, and its worst sample at 85 °C is 36.30 mV. The read is slowest at fs and ss, the two corners with the slow NMOS, since RA and RD alone carry it. At 1.2 V the worst sample reads in 15% of the limit. At 0.9 V the read stack, nfet_01v8 with RA at 0.42/0.15 um and RD at 0.42/0.50 um, runs near its threshold, and mismatch spreads tread_0v9 from 0.38 to 4.09 ns at fs. Sample 31 is the slowest at every corner and at both supplies, and no sample fails to fall within 5 ns. Against RD at 0.42/0.15 um (run c5), the nominal read at fs is 38% slower at 1.2 V and 19% faster at 0.9 V. At tt and 25 °C the longer RD has a threshold 50 mV below RA's (598 against 648 mV) but less than half its current at full drive (28.0 against 61.4 uA, run lk3 of `runs/leak.md`). With "rc" extraction the nominal reads are 2 to 4% slower (run c8), which would move none of the binding rows.

### Droop: charge sharing with the accessed stack

The droop is not leakage. RBL falls 28.6 mV in 10 ns at ff and 85 °C with nominal devices, while the 15 unaccessed stacks leak 8.1 pA each, which is 0.08 mV in 10 ns on 15.6 fF. In a cell holding '1', RD has XL at 0.21 V and keeps the node RM between RA and RD near ground while RWL is low. When RA turns on, RM climbs toward VDD less RA's threshold, to 0.75 V at the end of the window, and its charge comes from RBL: 16 mV of the droop goes in the first 40 ps (run c7).

The hand check takes that charge from a single cell. The stack bench (`xschem/stack_tb.sch`) holds three extracted cells at DC: one holding '0' with RWL low, whose RBL current is one unaccessed stack's leakage, istack_off, and two holding '1' with RWL low and high, which give RM's levels and the accessed stack's DC current. In a transient it raises RWL of the second with the droop bench's edge while RBL is held at VDD, and integrates the charge that RBL gives over the droop bench's window, qacc. Then

    droop = (qacc + 15 × istack_off × 10 ns) / crbl

with crbl from the droop bench. At ff and 85 °C this is (357.0 aC + 1.2 aC) / 15.63 fF = 22.9 mV against 28.6 mV of the bench, 0.80 of it (run c6). `tests/sim/droop.test` requires the two within 35%, so that a factor of 2 in either fails, and also that leakage alone stays under a tenth of the bench. The gap is wider than at the earlier sizes (0.87 in run c3). The bench reads row 15 about 2 ns after writing it '1', and its RM then starts 121 mV below ground, while the stack bench's cell holds '1' at DC with RM at 0.8 mV. With the read 30 ns later the bench droops 26.0 mV and the hand is 0.88 of it (run c7).

The design review's estimate (R13: 0.4 mV in 10 ns, 0.74 nA on 17 fF) counted the accessed stack's DC current (0.30 nA here) and the leakage, but not the charge that RM takes. The worst sample, 29.8 mV, is still 20 mV inside the 50 mV of rbl_droop, and the worst of rbl_droop_sf, 43.9 mV, is 6 mV inside. A sense stage judged on its read-'1' margin over a cycle has to count this drop, not the 0.4 mV of leakage (design review R18 in `doc/design_review.rst`).

## 8x8 array

`layout/ppn10t_array8x8.tcl` places the bitcell's GDS 100 times, in ten rows of ten: rows 0 to 7 and columns 0 to 7 inside a ring of dummies whose WL and RWL are tied to VSS. Rows are flipped every other place as in the column, so they meet top to top and VDD to VDD, and each column's WBL, WBLB and RBL run through on met2 by abutment, the dummy rows included. Columns sit side by side without mirroring. The substrate tap at a cell's left edge then faces the RWL poly contact at its neighbour's right edge, and the two are far enough apart for every rule, so the word line, VDD and VSS tracks run through the row by abutment and no cell is drawn again for the array.

The dummy columns cannot share the rows' tracks, because their word lines must sit on VSS. They stand apart, 1.1 um on the left and 0.3 um on the right, and the gaps cut WL and RWL while met1 bridges VDD and VSS across. On the left, each row's WL and RWL drop in the gap from met1 through via1 and via2 to two met3 lines that run over the left dummy column to the array's edge. The two met3 lines of a row lie 2.04 and 1.38 um from its VDD edge, 0.66 um apart, because met3 needs 0.3 um of width and 0.3 um of space while WL and RWL are only 0.37 um apart on met1. A met1 block at each dummy's outer edge joins its WL, RWL and VSS tracks. The dummy columns' bitlines are tied to the top VDD rail by via1. VSS and VDD reach the same straps on the right as in the column. The script reads the bitcell's outline, rails, tracks and bitlines from `build/layout/ppn10t.abstract`, as the column does.

| Port | Direction | Where | Function |
|---|---|---|---|
| WL0 to WL7 | in | met3, left edge | write word line of row N |
| RWL0 to RWL7 | in | met3, left edge | read word line of row N |
| RBL0 to RBL7 | inout | met2, bottom edge | read bitline of column N |
| WBL0 to WBL7, WBLB0 to WBLB7 | inout | met2, bottom edge | write bitlines of column N |
| VDD | supply | met1 strap, right edge | 1.2 V |
| VSS | supply | met2 strap, bottom edge | ground |

Each cell's Q and QB are named in the top cell as qR_C and qbR_C (row R, column C), as in the column. The schematic, `xschem/ppn10t_array8x8.spice`, and its symbol are typed out by `xschem/ppn10t_array8x8.tcl`. The array is 87.59 by 29.40 um (2575 um²), of which the 64 cells take 1591 um². It is clean in DRC and LVS (1000 devices, 42 ports) and its extraction carries 863.1 fF of wiring (run a3 of `runs/array.md`).

### Pattern bench

The pattern bench (`xschem/pattern_tb.sch`, typed out by `xschem/pattern_tb.tcl`) writes the checkerboard and its inverse into the extracted array and reads every bit back. Ideal pwl sources drive each WL, RWL, WBL and WBLB, a bench switch precharges each RBL, and each column's RBL feeds a comparator, a behavioural source whose output swings from 0 to VDD as RBL crosses VDD/2. A cell holding '0' discharges RBL, so a bit reads '1' when RBL is above VDD/2. Nothing of this is in the array.

Each cycle has two halves. In the first the precharge switches are on, every WL and RWL is low, and the write data changes. In the second the WL of the row being written and the RWL of the row being read are high. Cycle k (0 to 15) writes row k mod 8, with the checkerboard (bit (r,c) = (r+c) mod 2) up to cycle 7 and with its inverse after it, and cycle k (1 to 16) reads row k-1 mod 8. So each row is read in the cycle after its write, while the next row is written, and 17 cycles hold the 16 writes and 16 reads of 8 bits that the pattern row asks for. Each comparator is sampled as its RWL starts to fall, 50 ps before the end of the cycle, and compared with the bit written. The bench prints errors, the number of wrong bits at 1.2 V, then runs again after `alterparam vdd=0.9` and prints errors_0v9 from the same sample, and it names each wrong bit in its log by row, column, cycle and supply. Every sample starts from an out-of-range value, and a sample that cannot be taken (a run that ends early) makes the bench print the figure as failed with the number of bits it missed, never a count.

The operating point leaves every cell near its metastable point (Q at 0.64 V at tt, run pt16 of `runs/pattern.md`), so the checkerboard pass writes each cell from no state, and only the inverse pass is sure to flip every cell. A write that did not happen in the first pass would leave the cell to fall either way and would be counted only where it fell wrong.

The cycle is 2.5 ns with 50 ps edges, which leaves 1.175 ns from WL or RWL crossing VDD/2 to the sample. We chose it from the slowest read of '0' (RWL at VDD/2 to RBL at VDD/2) and the slowest write (WL at VDD/2 to the flipping Q at VDD/2) among the 64 of each at the five corners, at the sizes before the present ones (runs pt2 to pt4 of `runs/pattern.md`). At the present sizes, with RD 0.50 um long, the same figures are these (runs pt11 to pt13).

| Slowest | Schematic | Extracted |
|---|---|---|
| read at 1.2 V | 0.212 ns (fs) | 0.518 ns (fs) |
| write at 1.2 V | 0.409 ns (ss) | 0.518 ns (ss) |
| read at 0.9 V | 1.288 ns (fs) | 3.159 ns (fs) |
| write at 0.9 V | 0.814 ns (fs) | 1.067 ns (ss) |

At 1.2 V the slowest write and the slowest read each take 44% of the access phase, so the cycle keeps a factor of two on both, as the release's write_time row does on the write (1.25 ns of a 2.5 ns phase). A 2 ns cycle would leave only 1.8 times. The read is 1.5 times as slow as with RD at 0.15 um long, where it took 29% of the phase. At 0.9 V the read stack alone needs 3.2 ns at fs, and a cycle with the same margin there would be about 14 ns, while the 10 ns cycle of run pt13 already takes twice the run time. pattern_0v9 is a stretch row, so the cycle is set at 1.2 V and the 0.9 V figure is printed as it falls. At tt the slowest read at 0.9 V now takes 1.217 ns, just past the 1.175 ns that the cycle leaves, so pattern_0v9 misses at tt as well as at ss and fs. RD 0.46 um wide or 0.45 um long would meet it there, but leaves less of rbl_droop_sf's limit over 300 samples, or none (runs ds14 to ds17 of `runs/droop_sf.md`). The read time agrees with a hand figure: ten read stacks on an array column's RBL give 8.86 fF, which the stack's 17.30 uA takes to VDD/2 in 0.307 ns at tt, against 0.339 ns measured (run pt19).

The transient's 100 ps step limit gives the same errors as 20 ps at every corner and supply, and times within 6 ps, in about half the run time (runs pt14 and pt17, as runs pt2 and pt7 found at the earlier sizes), and the comparators add no time point (run pt8). `doc/pattern_cycle.svg` shows cycle 11 of a tt run on the extracted array (run pt16), drawn by `doc/pattern_cycle.tcl` from the waveforms that the bench writes into its run folder: row 3 is written while row 2 is read, and column 5 of row 2 reads '0'.

![Cycle 11 of the pattern bench](pattern_cycle.svg)

`tests/sim/pattern.test` runs the bench on the schematic at tt as built (no error), with cell (6,1)'s Q tied to VSS in a copy of the array's netlist (one error, in cycle 7 of the checkerboard, at both supplies), and with the transient cut short before the last read (no figure). It also runs the bench's comparator alone with RBL 10 mV either side of VDD/2 at both supplies.

### Array results

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| pattern | 0 bits | 0 | 0 | 0 | 0 | 0 | met |
| pattern_0v9 (stretch) | 0 bits | 64 | 64 | 0 | 0 | 64 | not met at tt, ss and fs, every read of '0' still above VDD/2 at the sample |

From the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`), extracted array, nominal devices, and the same in run pt16 of `runs/pattern.md`. On the schematic pattern_0v9 misses at fs alone (run pt15). A run of the bench on the extracted array takes 41 to 47 s of one core for both supplies on a shared machine (run pt16).

## Crossings study

The binding rows judge the cell at 1.2 V and 27 °C, with rbl_droop at ff and 85 °C and rbl_droop_sf at sf and both 27 and 85 °C. This study runs the nominal snm, write_trip, write_read, read and droop benches at every crossing of the specification's ranges instead: the five corners, 1.2 and 0.9 V, and 27 and 85 °C, twenty crossings on the extracted cell and column. The sizes are those of `sizes/ppn10t.param` (PD 0.42/0.35, PX 1.65/0.35 and RD 0.42/0.50 um, PU and PG 0.42/0.35 and RA 0.42/0.15 um). Each bench prints its 0.9 V figures from the same run as its 1.2 V ones, so ten runs a bench cover the twenty crossings. write_read is the exception and prints 1.2 V figures only. It is the write-then-read transient that design review R2 put in this list, and it also carries the two rejected PX gate readings beside the cell (PX gate study above), which are derived from the schematic netlist.

The figures are nominal. A binding row judges mean-3σ or every sample of 40 mismatch samples, so a nominal figure that meets its limit here is no claim that the row is met at that crossing, while a nominal figure that misses is a plain miss.

| Figure | Limit | Worst crossing | Worst | Other end |
|---|---|---|---|---|
| hsnm, rsnm | ≥ 150 mV | fs, 85 °C | 408.6 mV | 500.68 mV at ss, 27 °C |
| wsnm | ≥ 150 mV | sf, 85 °C | 487.08 mV | ≤ 549.25 mV at fs, 27 °C (rail line) |
| tread | ≤ 1 ns | fs, 85 °C | 0.08519 ns | 0.037 ns at sf, 27 °C |
| droop | ≤ 50 mV (rows at ff, 85 °C and at sf, 27 and 85 °C) | fs, 85 °C | 32.658 mV | 26.053 mV at ff, 27 °C |
| vtrip | none, lower is the harder write | fs, 27 °C | 319.67 mV | 500.64 mV at sf, 85 °C |
| hsnm_0v9, rsnm_0v9 | ≥ 150 mV, stretch | fs, 85 °C | 238.36 mV | 377.49 mV at sf, 27 °C |
| wsnm_0v9 | ≥ 150 mV, stretch | fs, 85 °C | ≤ 393.51 mV (rail line) | ≤ 453.77 mV at tt, 27 °C (rail line) |
| tread_0v9 | ≤ 1 ns, stretch | fs, 27 °C | 0.65672 ns | 0.12724 ns at sf, 85 °C |
| droop_0v9 | ≤ 50 mV, stretch | tt, 85 °C | 23.236 mV | 16.873 mV at ss, 27 °C |
| vtrip_0v9 | none, lower is the harder write | fs, 27 °C | 140.63 mV | 318.61 mV at sf, 85 °C |
| hsnm_0v6 | ≥ 0 mV, stretch | fs, 85 °C | 46.77 mV | 249.47 mV at sf, 27 °C |
| Q at WL fall, write_read | none, lower is a weaker '1' | ss, 85 °C | 1175 mV | 1188.7 mV at ff, 27 °C |
| XL at the read, write_read | none, higher opens RD | sf, 27 °C | 481.96 mV | 213.37 mV at fs, 85 °C |
| droop after a write, write_read | none, higher is worse | fs, 85 °C | 24.308 mV | 16.685 mV at ss, 27 °C |

Run cr4 of `runs/crossings.md`, nominal devices, with its table of worst crossings in `runs/ppn10t/studies/crossings/crossings-2.md`. Every bench measured every figure at every crossing, and none failed. A write figure marked ≤ is the square on the rail line, an upper bound. At 1.2 V that happens at fs at both temperatures, and at 0.9 V at every crossing but the two at sf, so the lowest wsnm_0v9 figure, at fs and 85 °C, is a bound and sf's 400.3 mV the lowest interior square. The RBL capacitance that the droop bench prints spans 15.234 fF (sf, 27 °C) to 17.209 fF (fs, 85 °C) and ranks nothing.

No crossing misses a binding limit with nominal devices, and no 0.9 V or 0.6 V figure passes the limit of its stretch row. Droop at sf is 30.774 mV at 27 °C and 30.291 mV at 85 °C, the two crossings that rbl_droop_sf judges over 40 samples, and rbl_droop's own crossing, ff at 85 °C, reads 28.577 mV.

### What 85 °C and 0.9 V do

| Figure | 27 to 85 °C at 1.2 V | 1.2 to 0.9 V |
|---|---|---|
| hsnm, rsnm | 22 to 31 mV lower at every corner | 91 to 185 mV lower, most at fs |
| wsnm | 7 to 30 mV lower | 79 to 126 mV lower |
| vtrip | 2 to 11 mV higher | 173 to 189 mV lower |
| tread | 0.0019 to 0.0031 ns slower | 3.2 to 7.9 times slower |
| droop | 2.5 to 3.7 mV higher, but 0.5 mV lower at sf | 5.3 to 11.4 mV lower at every crossing, 16.9 to 23.2 mV |
| droop after a write | 2.6 to 4.1 mV higher, but 0.6 mV lower at sf | not measured |

**Hold and read margins.** RSNM equals HSNM at every crossing, since RWL reaches only RA. With PD as narrow as PU, fs gives the smallest margin at every supply. Its slow NMOS and fast PMOS put the switching point of each inverter high, as at the sizes of `habsize first` (Sizes above). ss has the largest margin at 1.2 V, since a higher threshold keeps each pull-down off over a wider input range. Heat lowers every threshold and takes 22 to 31 mV off at each corner, so fs at 85 °C is the worst crossing, still 259 mV clear of the limit. At 0.9 V and 0.6 V the PMOS (pfet_01v8_lvt), with far lower thresholds than the NMOS (nfet_01v8_lvt), make the pull-down the weak side of each inverter. fs skews the inverters further and gives 238 mV at 0.9 V and 47 mV at 0.6 V, while sf balances them and gives the largest margins at both (377 and 249 mV).

**Write.** The write butterfly's square is set by how far the curve of the inverter that Q drives stays from the held-down Q, and the pull-ups lift that curve (Results above). So sf, with the slow PMOS, has the smallest interior square at both supplies, and fs, with the fast PMOS, the largest at 1.2 V and 27 °C. Its square lies on the rail line at both temperatures. Heat takes 7 to 30 mV off. vtrip answers the other question, PGL against the pull-up of Q, and ranks the corners the other way. The write is hardest at fs (319.67 mV, 140.63 mV at 0.9 V), where PGL is a slow NMOS against fast PMOS, and easiest at sf. Heat raises vtrip by 2 to 11 mV, and 0.9 V lowers it by 173 to 189 mV, so WBL must come within 141 mV of ground at fs to write.

**Read.** The read stack, RA and RD, is nfet_01v8 alone, so the read is slowest at fs and ss, the slow NMOS corners, and fastest at sf. At 1.2 V heat slows it by 0.0019 to 0.0031 ns, as the lower mobility outweighs the lower threshold. At 0.9 V the stack runs near its threshold, the threshold wins, and the hot read is faster (0.65672 ns at fs and 27 °C, 0.5206 ns at 85 °C). The slowest nominal read, at fs and 0.9 V, is within 1 ns. This study adds no samples. Over 40 samples the sign-off spreads tread_0v9 from 0.38 to 4.09 ns at fs, with 9 samples over 1 ns, and every sample falls (run ds12 of `runs/droop_sf.md`).

**Droop.** Droop is mostly the charge that RM15 takes from RBL when RA turns on, as the droop section above describes. In the stack bench heat raises that charge by 42 to 56 aC, about 3 mV on 16 fF, and droop rises by 2.5 to 3.7 mV at tt, ss, ff and fs. The hand check from the stack bench gives 19.0 to 23.4 mV, 5.7 to 10.8 mV below the bench at every crossing (run cr5). Its cells have held their '1' for long, while the droop bench writes '1' into row 15 from 7 to 9.1 ns and reads it at 11 ns. Row 15 held '0' before that write, so XL15 starts from VDD, and while RA and RD are both off, its fall pulls RM15 below ground through RD's gate. When RWL rises, RM15 is 73 to 173 mV below ground at tt, ss, ff and fs, and RA lifts it from there (run cr6).

At sf, PX is a slow PMOS and XL15 falls slowest, to 449 mV at 27 °C and 360 mV at 85 °C when RWL rises, against 197 to 407 mV at the other corners. RM15 is then only 12 and 22 mV below ground, but RD, a fast NMOS at sf, conducts with that gate while XL15 decays through the window (to 393 and 298 mV). Droop at sf is 30.774 mV at 27 °C, the highest of the five corners there, and 30.291 mV at 85 °C, within the other corners' 28.577 to 32.658 mV. Heat speeds the fall of XL15 at sf and lowers droop there by 0.5 mV, where it raises droop at every other corner. The write_read bench, which reads the cell alone 1 ns after its write, agrees. XL is at 481.96 mV at sf and 27 °C when RWL rises, yet RBL droops only 19.879 mV there and 16.7 to 24.3 mV over all ten crossings, with Q written to at least 1175 mV at every one. At 0.9 V the droop is 16.9 to 23.2 mV at every crossing, highest at tt and ff at 85 °C.

**Rejected PX gates.** In write_read the PX gate on its own output leaves Q at 791 mV when WL falls at sf and 27 °C, against 1185 mV with the VSS gate, and droops RBL by 18.6 to 28.2 mV, 1.9 to 4.8 mV more than the VSS gate at every crossing. With PX on the inverter's input RBL is fully discharged at every crossing. The VSS gate gives the higher written '1' and the lower droop at all ten crossings of write_read.

Both droop rows bound a read of '1' in millivolts over 40 samples, rbl_droop at ff and 85 °C and rbl_droop_sf at sf and 27 and 85 °C. The highest nominal droop, 32.658 mV at fs and 85 °C, is 17 mV inside the limit at a crossing that neither row judges. The sense margin row of the 16x16 release does run fs at 85 °C, on its own bench.

Not run: mismatch samples at any crossing (rbl_droop_sf's own 40 samples among them), the leak, pattern and node_x benches, write_read at 0.9 V (its deck has no 0.9 V pass), the schematic netlist, and temperatures other than 27 and 85 °C.
