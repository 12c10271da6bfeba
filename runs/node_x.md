# Node X study runs

All runs are at the committed sizes of `sizes/ppn10t.param` (PD 1.26/0.35, PU 0.42/0.35, PX 0.84/0.35, PG 0.42/0.35, RA and RD 0.42/0.15) except where a run varies PU and PX, on the schematic, at tt and 27 C, on 3 cores. Figures are in mV.

`habsize sweep` runs only the benches that a specification row of the cell names. The project row node_x_read1 of `signoff/ppn10t.toml` (node XL in a read of '1', stretch, five corners) makes node_x such a bench. Runs x2 and x3 were first made at `98c6ef3` in an export of the tree with the bench change and that row added, and then again from the repository at `1b5dd3c`, which commits both. The two gave the same CSV files byte for byte, and the figures below are those of the second.

## Run x1: the bench at tt

`signoff sim signoff/ppn10t.toml node_x --corner tt --schematic`, Fri Dec 25 2026, in the working tree at `98c6ef3` with the bench change.

| vx_vss | vx_input | vx_output | vx | vx0 | vx_1v0 | vx0_1v0 | hsnm_vss | hsnm_input | hsnm_output |
|---|---|---|---|---|---|---|---|---|---|
| 230.93 | 1141.1 | 231.31 | 230.93 | 1200 | 200.46 | 1000 | 491.75 | 497.48 | 362.69 |

vx equals vx_vss because RWL reaches only the gate of RA, and in DC nothing of the read stack loads XL.

## Run x2: the PU and PX grid

    habsize sweep ppn10t -vary {wpu 0.42:1.26:0.42 wpx 0.42:2.10:0.84} -corners tt -benches node_x -out runs/ppn10t/studies/node_x -j 3

At `1b5dd3c`, Fri Dec 25 18:10:47 UTC 2026, 22 s. The table is `runs/ppn10t/studies/node_x/sweep-1.csv`. PU takes 1, 2 and 3 times 0.42 um and PX 1, 3 and 5 times, the multiples of 120 nm in Table 2 of the paper ("An improved read-assist energy efficient single ended P-P-N based 10T SRAM cell for wireless sensor network"). The table below was printed by `tclsh runs/node_x_table.tcl runs/ppn10t/studies/node_x/sweep-1.csv runs/ppn10t/studies/node_x/sweep-2.csv`, with the paper's figures (1 V, 45 nm) beside ours. The area is that of the point's own layout as `layout/ppn10t.tcl` drew it. Run x4 gives which of these layouts are legal.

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

vx0 is VDD less 0.02 to 0.08 uV at every point. The area does not grow with PU at PX 1.26 (25.82 um² at PU 0.42 against 25.07 at PU 0.84), because the layout script widens the gap between the n and p strips, where Q drops clear of XL, as PU narrows (0.70 um at PU 0.42, 0.565 um at PU 0.84).

## Run x3: 40 mismatch samples at PU 0.42 and PX 0.84

    habsize sweep ppn10t -vary {wpu 0.42:0.42:0.42 wpx 0.84:0.84:0.84} -corners tt -benches node_x -runs 40 -seed 0 -out runs/ppn10t/studies/node_x -j 3

At `1b5dd3c`, Fri Dec 25 18:11:09 UTC 2026, 1 min 11 s. The table is `runs/ppn10t/studies/node_x/sweep-2.csv`, with the nominal row and samples 0 to 39 (seeds 1 to 40). Each sample gives all four figures from one set of devices, because the run keeps its mismatch across `alterparam`. Printed by the same command as in run x2, σ from the 40 samples with n-1:

| Figure | Supply | Samples | Mean (mV) | σ | ±3σ | Lowest to highest (mV) | Paper's ±3σ, 1 V |
|---|---|---|---|---|---|---|---|
| vx | 1.2 V | 40 | 226.47 | 28.16 mV | 84.47 mV | 173.25 to 284.63 | not given |
| vx_1v0 | 1.0 V | 40 | 196.08 | 27.66 mV | 82.99 mV | 143.95 to 253.30 | 7.628 mV |
| vx0 | 1.2 V | 40 | 1199.999937 | 3.4 nV | 10.2 nV | 1199.999929 to 1199.999945 | not given |
| vx0_1v0 | 1.0 V | 40 | 999.999926 | 4.5 nV | 13.5 nV | 999.999916 to 999.999936 | 45.26 nV |

The bench prints vx0 to 1 nV, so its σ of a few nV is resolved only coarsely. With 40 samples a σ is known to about ±11 %, against the paper's 1000.

## Run x4: design rules of the drawn grid points

The GDS of each point of run x2 (`build/runs/sweep/pN/ppn10t.gds` of the first run in the export, drawn by the same `layout/ppn10t.tcl`), checked with Magic's full rules (`drc style drc(full)`, `drc check`, `drc listall why`, with `sky130A.magicrc`) and with the kit's KLayout deck (`klayout -b -r sky130A_mr.drc -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1`), Fri Dec 25 2026. LVS was not run on any grid point.

| PU (um) | PX (um) | Drawn | Magic | KLayout |
|---|---|---|---|---|
| 0.42 | 0.42 | yes | 12 met1.2 markers | 4 m1.2 edge pairs |
| 0.42 | 1.26 | yes | clean | clean |
| 0.42 | 2.10 | yes | clean | clean |
| 0.84 | 0.42 | yes | clean | clean |
| 0.84 | 1.26 | yes | clean | clean |
| 0.84 | 2.10 | yes | clean | clean |
| 1.26 | 0.42 | yes | clean | clean |
| 1.26 | 1.26 | yes | clean | clean |
| 1.26 | 2.10 | yes | clean | clean |

Every point is drawn, and only PU 0.42 with PX 0.42 breaks a rule. There the met1 pad at the right end of the QB strap (x 3.04 to 3.27 um, from y 0.50 um) lies 0.11 to 0.12 um diagonally from the met1 of the two VDD contacts below it (up to y 0.42 um at x 2.96 and from x 3.355 um), against 0.14 um. `habsize sweep` does not check the rules, so it gives this point an area like any other.

## Run x5: PU leakage and PX subthreshold current by width

One ngspice deck, not kept, with the trimmed tt models of `habsize` (`~/.cache/habsize/models/tt.spice`), 27 C, `pfet_01v8_lvt` with L 0.35 um and the cell's diffusion areas, Fri Dec 25 2026. PU is biased as in a held '1' (gate, source and n-well at VDD, drain at 0.22 V), PX with gate and drain at 0 V, source at 0.22 V and n-well at VDD. The threshold is the model's `vth` at that bias. The slope is PX's (1.26 um) between 0.21 and 0.23 V.

| Supply | PU 0.42 off (nA) | PU 0.84 off (nA) | PU 1.26 off (nA) | PX 0.42 (nA) | PX 1.26 (nA) | PX 2.10 (nA) | PX threshold 0.42 / 1.26 / 2.10 (V) | PX slope (mV/decade) |
|---|---|---|---|---|---|---|---|---|
| 1.2 V | 2.06 | 1.86 | 2.79 | 1.22 | 2.21 | 4.01 | 0.448 / 0.477 / 0.481 | 70.5 |
| 1.0 V | 1.71 | 1.54 | 2.33 | 2.83 | 4.97 | 8.70 | 0.411 / 0.444 / 0.448 | 74.4 |

PU's threshold at zero body bias is 0.241 V at 0.42 um and 0.283 V at 0.84 um, so the narrowest PU leaks more than one twice as wide. Taking X as the voltage at which PX carries PU's off current, 220 mV plus the slope times log10 of the ratio of the two currents, gives 235.9, 217.9 and 199.6 mV at PU 0.42, 232.8, 214.7 and 196.5 at PU 0.84 and 245.2, 227.2 and 208.9 at PU 1.26 (PX 0.42, 1.26 and 2.10), within 0.4 mV of run x2. The same reckoning at 1.0 V gives 203.7 mV at PU 0.42 and PX 0.42, against 204.2.
