# Hand sizing of the PPN10T cell

`habsize first ppn10t -vdd 1.2` sizes the cell by hand equations before any sweep. The lengths go to their least (0.35 um for the low-threshold devices, 0.15 um for the read stack), and PU to the weakest pull-up that the kit models (0.42 um), which helps the write and the area. PX is twice as wide as PU, so that it holds XL low in a held '1' (the PX gate study of `doc/ppn10t.md`, run p1 of `runs/px_gate.md`). Then the pull-up ratio sets the least PG, the cell ratio sets the least PD for that PG, and the read delay sets the least width of RA and RD. Each width is rounded up to the 5 nm grid and raised to the size reader's limits.

Both ratios keep a storage node away from the switching point VM of the inverter that the node drives. The margin is ΔV = 150 mV, the specification's SNM limit, as the DC noise that the node must still take. The read delay target is half of the 1 ns row, for the slow corner, mismatch and the RWL edge that the hand leaves out.

## Device constants

One ngspice run per device type at tt and 27 °C (the decks `benches/ppn10t_TYPE.spice`, with the kit's combined library) gives three constants of each device at the cell's sizes. Source and bulk are grounded, and the pfet deck works on magnitudes.

| Constant | Condition |
|---|---|
| Vt | sqrt(Id) against Vgs at Vds = VDD, extrapolated to zero from its steepest point (5 mV steps) |
| Isat | Id at Vgs = Vds = VDD |
| glin | Id / Vds at Vgs = VDD and Vds = 10 mV |

Per square of W/L, they give two laws. A saturated device is

    Isat(Vgs) = (Isat / S) · S' · ((Vgs - Vt) / (VDD - Vt))^2

and a device with its gate at VDD in the linear region is

    Ilin(Vds) = (glin / S) · S' · Vds · (1 - Vds / (2 (VDD - Vt)))

where S is the W/L of the measured device and S' that of the device in the equation. A new width changes the per-square constants a little (the narrow nfet_01v8_lvt has a lower Vt), so `first` measures again at the widths it found and stops when they repeat.

## Symbols

| Symbol | Meaning |
|---|---|
| VDD | supply, `-vdd` |
| Vtn, Vtp, Vtr | Vt of nfet_01v8_lvt, pfet_01v8_lvt and nfet_01v8 (magnitude for the pfet) |
| S_X | W/L of device X |
| S_ser | W/L of PU and PX in series, 1 / (L_PU/W_PU + L_PX/W_PX) |
| i_X, g_X | Isat / S and glin / S of device X |
| VM | switching point of the inverter whose input is the node |
| V0 | '0' node of a half-selected cell |
| V1 | '1' node of a cell being written, WBL low |
| ΔV | margin below VM, 150 mV |
| CR | cell ratio, S_PD / S_PG |
| PR | pull-up ratio, S_ser / S_PG |
| V_RM | node between RA and RD in a read of '0' |
| C_cell | RBL capacitance of one cell, RA off |
| C_route | wire estimate beyond the cells |
| n | cells on RBL |
| ΔV_RBL | RBL swing of the read delay, 50 mV |

## Switching point

At VM, PD and the pull-up stack are both saturated. The stack is taken as one device of PU's constants and the series W/L, with its gate at VM:

    i_PD S_PD ((VM - Vtn) / (VDD - Vtn))^2 = i_PU S_ser ((VDD - VM - Vtp) / (VDD - Vtp))^2

With r = sqrt(i_PD S_PD / (i_PU S_ser)), a = VDD - Vtn and b = VDD - Vtp, this gives VM = (r Vtn / a + 1) / (r / a + 1 / b). PX has its gate on VSS, so it is stronger than PU at the same current, and the stack sources a little more than this. The access device on the output, which in both cases below pulls the output toward VDD and so raises the real switching point, is left out as well. Both make VM low, which is the safe side for both ratios.

## Cell ratio

A cell on a word line that is being written, in a column whose write bitlines both stay at VDD, has PG on. PG, saturated from WBL, pushes current into the '0' node, which PD, with its gate at VDD, sinks in the linear region:

    g_PD S_PD V0 (1 - V0 / (2 (VDD - Vtn))) = i_PG S_PG ((VDD - V0 - Vtn) / (VDD - Vtn))^2

The node must stay at V0 ≤ VM - ΔV, so the least cell ratio is

    CR ≥ i_PG ((VDD - V0t - Vtn) / (VDD - Vtn))^2 / (g_PD V0t (1 - V0t / (2 (VDD - Vtn))))    with V0t = VM - ΔV

## Pull-up ratio

A write of '0' into a cell holding '1' has WBL low and QB still low, so PU and PX are both fully on and source into Q what PG, with its gate at VDD and its source on WBL, sinks in the linear region:

    g_PG S_PG V1 (1 - V1 / (2 (VDD - Vtn))) = i_PU S_ser

The node must fall to V1 ≤ VM - ΔV, so the greatest pull-up ratio is

    PR ≤ g_PG V1t (1 - V1t / (2 (VDD - Vtn))) / i_PU    with V1t = VM - ΔV

and the least PG is S_ser / PR. VM depends on S_PD, so the two ratios are solved in turn until both widths repeat.

## Read current and delay

A read of '0' has RWL and XL at VDD. RA is saturated with its source on RM, and RD below it is in the linear region:

    i_RA S_RA ((VDD - V_RM - Vtr) / (VDD - Vtr))^2 = g_RD S_RD V_RM (1 - V_RM / (2 (VDD - Vtr))) = Iread

Body effect on RA is left out, so Iread reads a little high. The RBL capacitance is that of n cells and a wire:

    C_RBL = n C_cell + C_route        tread = C_RBL ΔV_RBL / Iread

We take n = 18, the 16 cells of the column and its two dummy rows, whose RA drains sit on RBL too. C_cell = 0.864 fF is the crbl figure of the levels bench on the extracted cell (RA off, RBL at VDD, 1 MHz) in run f2 of `runs/first.md`. It holds the wiring of one cell height of RBL and RA's drain, so C_RBL = 18.35 fF. C_route = 2.8 fF is 20 um of met2 to a sense stage, at 140 aF/um (the kit's extraction rules give 2 aF/um of area and 65 aF/um of fringe to substrate for a 0.14 um line, and 75 aF/um of coupling to neighbours on both sides at the least spacing). RA and RD are sized alike, and their least width carries the current that meets the target.

## Sizes

Run f1 of `runs/first.md`, and `runs/ppn10t/first.txt` for every input. With VM at 627.2 mV, both nodes may come within 477.2 mV of ground, and the ratios that allows are far from binding: PG could be a third as wide and PD a tenth of PG. The kit's least width of 0.42 um sets every device but PX.

| Device | Needs (um) | Written (W/L, um) | Set by |
|---|---|---|---|
| PU | | 0.42/0.35 | weakest pull-up that the kit models |
| PX | | 0.84/0.35 | twice PU, for node X |
| PG | 0.137 | 0.42/0.35 | pull-up ratio at most 2.041 |
| PD | 0.041 | 0.42/0.35 | cell ratio at least 0.0985 |
| RA, RD | 0.024 | 0.42/0.15 | 1.84 uA for 0.5 ns on 18.35 fF |

At these sizes the hand gives V0 = 180.2 mV, V1 = 112.9 mV, Iread = 32.39 uA and tread = 28.3 ps. The bitcell shrinks from 21.106 to 18.796 um², and every binding row that the starting sizes met is still met (run s6 of `runs/snm.md`).

## Hand against simulation

Run f2 of `runs/first.md`, repeated by `tests/sim/first.test` on every landing: the hand figures at the committed sizes against the levels, snm and read_cell benches on the extracted cell at tt. Each tolerance is a fraction of the bench figure, wide enough for the simplifications above and tight enough to catch a factor of 2.

| Figure | Bench condition | Hand | Bench | Error | Tolerance |
|---|---|---|---|---|---|
| VM (mV) | Q swept in hold, QB = Q | 627.2 | 634.75 | -1.2% | 10% |
| V0 (mV) | WL high, WBL and WBLB at VDD, QB held at VDD | 180.2 | 185.14 | -2.7% | 15% |
| V1 (mV) | WL high, WBL low, WBLB at VDD, QB held at 0 | 112.9 | 101.03 | +11.7% | 25% |
| V1 (mV) | snm bench, write curve at QB forced to 0 | 112.9 | 101.03 | +11.7% | 25% |
| Iread (uA) | RWL high, Q held at 0, RBL at VDD | 32.39 | 29.867 | +8.4% | 15% |
| C_cell (fF) | RWL low, RBL at VDD, 1 MHz | 0.864 | 0.86376 | +0.0% | 10% |
| tread (ps) | read of '0' on 17.49 fF, RWL edge 5 ps | 28.33 | 39.23 | -27.8% | 35% |

The transient is slower than the hand because RWL couples about 10 mV into RBL through RA before the stack conducts (kick of the read_cell bench), and RA reaches full drive only at the end of its edge. V1 reads high because the series pull-up takes PU's constants, and Iread because body effect is left out. C_cell is not a hand figure but the stated input of the delay, and its row catches a layout change that leaves it stale.

At the sizes of `habsize first` PD and PG are the same device, so run f2 cannot tell an equation with the two swapped. The tests `first-v0-sides` and `first-v1-sides` of `tests/first.test` can, on unequal sizes in both directions, and run f0 of `runs/first.md` held the equations against the benches at the starting sizes, where PD is 0.84 um and PG 0.63 um (V0 -1.3%, V1 +12.7%). The committed sizes are now those of `habsize pick`, with PD three times as wide as PG, and `tests/sim/first.test` gives the rows below there (run pk5 of `runs/pick.md`). V1 and Iread do not depend on PD and read as in run f2. C_cell is still the stated 0.864 fF of run f2, and the wider cell's RBL has 0.833 fF a cell, so tread keeps its f2 hand figure.

| Figure | Hand | Bench | Error | Tolerance |
|---|---|---|---|---|
| VM (mV) | 595.9 | 595 | +0.1% | 10% |
| V0 (mV) | 73.59 | 74.56 | -1.3% | 15% |
| V1 (mV) | 112.9 | 101 | +11.7% | 25% |
| Iread (uA) | 32.39 | 29.87 | +8.4% | 15% |
| C_cell (fF) | 0.864 | 0.833 | +3.7% | 10% |
| tread (ps) | 28.33 | 39.28 | -27.9% | 35% |

## Sweep and Monte Carlo

`habsize sweep` and `habsize mc` give the measured data that the sizing choice rests on. The sweep runs by default every bench of the sign-off configuration whose figures a row of the cell takes (for ppn10t snm, leak, write_trip and node_x), and the Monte Carlo only those of the rows judged over samples (for ppn10t snm), unless `-benches` names others. Both use the same decks in `build/benches/`, so a figure of the tool and the figure that signoff judges come from one deck. A run is one ngspice process with `set num_threads=1`, in its own folder, with a deck laid out as signoff lays out its own: the corner's models, `.option seed`, `.temp`, `.param vdd`, the cell, then the bench. The bench's post script runs from the project's root with `SIGNOFF_DIR` set to the run folder, as under signoff.

The models of each corner come from a file that the tool cuts from the kit's `sky130.lib.spice` once: the section's parameters, its parameter files, `models_global.spice` and, of `models_fet.spice`, only the subcircuits of nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. The file's last line carries the sha256 of the rest and its head the size and time of each kit file, so a cut-short or garbled file, or one of an older kit, is written again. `tests/sim/models.test` holds it against the kit's whole library at every corner, nominal and at one mismatch sample, to the last printed digit. The start-up file is signoff's own, `ngbehavior=hsa` included. Without the HSPICE mode the same seed gives other mismatch (runs v2 and v4 of `runs/mc-speed.md`), so a run without it would be another sample, not the same one faster.

Sample k (from 0) of seed S runs at `.option seed=S*10000+k+1`, so `-seed 0` gives signoff's seeds 1 to 40, and `-sample K` runs one sample again and prints its figures. The Monte Carlo's statistics are those of signoff: the mean and the sample sigma (n-1) of each figure at each corner. The worst corner of a figure that a row bounds from below is the one with the lowest mean-3σ, and of one bounded from above the one with the highest mean+3σ. A figure that no row bounds (the write trip, the rail marks) has no worst corner. Run mc-1 of `runs/mc.md` gives signoff's own mean-3σ of every mismatch row of the snm bench at the five corners.

A sweep point gets a size file in its run folder, a schematic netlist from it and a layout from `layout/ppn10t.tcl` with that file, and its area is the bounding box of the point's GDS, measured by `layout/area.py`. At the sizes of `habsize first` it is 18.8646 um², the same as the outline that the layout script prints from its own coordinates (18.7963 um² before the top edge margin of the column, in runs sweep-1 and mc-1), at the picked sizes 23.5014 um², and at the committed ones 24.8577 um². A point that the script cannot draw reads "not drawn" in the table. Each drawn point is also judged by `signoff run drc.toml --only drc` in its own folder, and its verdict follows the area: `clean`, or `not clean:` with the rules broken (run pk7 of `runs/pick.md`: 10 of the README grid's 30 points are clean). Both tables end with a row `#end,N`, so a file cut short is refused when it is read back.

## Choice of sizes

`habsize pick` turns the last sweep and the last Monte Carlo into the cell's sizes. It ranks only the points that are clean by the sweep's drc, and judges each on every binding row of the cell that the sweep measures (hsnm, rsnm and wsnm at mean-3σ, wsnm_nominal and the area), at every corner of the row, and drops the points outside `-max-area`. Of the rest it takes the point with the best worst-corner figure of the goal, and between equal goals the smaller area. The rows of the column and the array (read_delay, read_delay_nominal, rbl_droop, rbl_droop_sf, pattern) are not simulated by the sweep, so the pick names them as not judged, and the full sign-off of the chosen sizes judges them. The sizes of run pk1 missed rbl_droop_sf there, a read of '1' 2 ns after its write at sf, and PD, PX and RD were set again on the extracted column (runs ds1 to ds11 of `runs/droop_sf.md`, and `doc/ppn10t.md`).

Where two corners give exactly the same worst figure, the pick names the one that comes first in the row's list of corners. The goal, and a row without a list, take the corners in the order of the configuration (tt, ss, ff, sf, fs), whatever order the sweep's rows are in. So a point whose rsnm is lowest at both ss and sf is recorded at ss (the tests `pick-corner_tie` and `pick-corner_tie_reversed`).

A sweep point has nominal devices only, unless the sweep ran with `-runs`. Its mean-3σ is then its nominal figure less three times a sigma scaled from the Monte Carlo at the same corner. By Pelgrom's law, the threshold mismatch of a device has a sigma in proportion to 1/sqrt(W L), so its share of the figure's variance goes as 1/(W L). The tool does not split the variance among the devices, so it takes equal shares at the Monte Carlo's sizes:

    sigma_point = sigma_mc · sqrt( (1/n) Σ_d (W_d L_d)_mc / (W_d L_d)_point )

The sum runs over the n device pairs that set the figure. The two halves of a pair are the same size.

| Figures | Devices |
|---|---|
| hsnm, rsnm and their 0.9 and 0.6 V forms | PD, PU, PX |
| wsnm, vtrip | PD, PU, PX, PG |

RA and RD are left out because they hang off node XL and never load Q or QB. For example, PD three times as wide gives sqrt((1/3 + 1 + 1) / 3) = 0.882 of the hold and read sigma, and PD twice as wide gives 0.913 (the `pick-pelgrom` test).

Run pk1 of `runs/pick.md` swept the PD width and length and the PU length and chose PD 1.26/0.35 under rsnm_3s and 25 um². Run pk2 held the estimate against 40 extracted samples at those sizes (mV):

| Corner | rsnm sigma, estimate / run | rsnm mean-3σ, estimate / run | wsnm sigma, estimate / run | wsnm mean-3σ, estimate / run |
|---|---|---|---|---|
| tt | 4.93 / 4.86 | 476.96 / 472.38 | 10.54 / 7.82 | 476.96 / 486.91 |
| ss | 5.07 / 5.24 | 493.01 / 486.93 | 10.85 / 8.51 | 480.55 / 489.14 |
| ff | 4.80 / 4.71 | 458.77 / 454.94 | 10.23 / 7.30 | 470.24 / 481.48 |
| sf | 6.16 / 6.11 | 456.57 / 450.78 | 10.61 / 8.46 | 445.44 / 454.37 |
| fs | 6.11 / 4.48 | 458.94 / 459.37 | 11.88 / 8.50 | 483.37 / 492.25 |

The sigma of rsnm is within 2% at four corners and 37% high at fs, and that of wsnm is 26 to 40% high, so the equal shares err toward a smaller margin. The mean-3σ of rsnm reads up to 6.1 mV high, almost all of it from the nominal schematic figure against the extracted mean. `runs/pick_table.tcl` fails a sigma that is off by 1.5 or more either way.
