# Layout runs

## Run l1: storage node capacitance as drawn

`make layout`, then `signoff extract signoff/ppn10t.toml ppn10t`, at commit `90b00b7`, 2026-12-25. Wiring capacitance of Q and QB in `build/extracted/ppn10t.spice`, summed over the coupling capacitors of each net, in aF. The devices on both nodes have the same drain areas and perimeters and the same gates, so their junction and gate capacitance is equal and left out.

| To | Q | QB |
|---|---|---|
| QB / Q | 224 | 224 |
| VSS | 737 | 534 |
| VDD | 201 | 339 |
| XL | 135 | 87 |
| WBLB | 79 | 20 |
| WL | 67 | 57 |
| RWL | 61 | 54 |
| WBL | 43 | 15 |
| xr | 17 | 9 |
| RBL | 2 | 1 |
| **total** | **1565** | **1342** |

Q is 16.7% above QB, past the 10% that the cell allows.

## Run l2: QB met1 strap

As run l1, with the met1 strap on QB's gate row of `layout/ppn10t.tcl`, 2026-12-25. DRC and LVS pass (`signoff run signoff/ppn10t.toml --only drawn`), area 21.106 um² as before.

| To | Q | QB |
|---|---|---|
| QB / Q | 288 | 288 |
| VSS | 734 | 610 |
| VDD | 180 | 464 |
| XL | 135 | 87 |
| WBLB | 79 | 20 |
| WL | 67 | 57 |
| RWL | 61 | 54 |
| WBL | 43 | 25 |
| xr | 17 | 13 |
| RBL | 2 | 1 |
| **total** | **1605** | **1620** |

QB is 0.9% above Q. A strap along the whole gate row, to the mirror of its left end, gave 1627 and 1784 aF (QB 8.8% above Q), so it stops midway between the p strip and the axis. `signoff run signoff/ppn10t.toml --only spec -v` afterwards gave the figures of run s4 of `runs/snm.md` to the last digit, as the butterfly and write-trip rows are dc sweeps, which no capacitance moves.

## Run l3: storage node capacitance at PD 0.42, PX 1.65 and RD 0.42/0.50 um

`make all`, then `signoff extract signoff/ppn10t.toml ppn10t`, at commit `b2fa6bc`, 2026-12-26, on 3 of the machine's 8 cores, 1.4 s. Summed as in run l1, in aF. The extracted netlist is the same file as the one of the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`). The column without the strap comes from a copy of the tree whose `layout/ppn10t.tcl` leaves out the strap's two contacts and its met1 and puts the QB label on the li run below it. That copy is clean in DRC and LVS as a lone cell (`signoff run signoff/ppn10t.toml --only drc,lvs`).

| To | Q, no strap | QB, no strap | Q, with the strap | QB, with the strap |
|---|---|---|---|---|
| QB / Q | 229 | 229 | 300 | 300 |
| VSS | 877 | 603 | 875 | 699 |
| VDD | 238 | 514 | 215 | 673 |
| XL | 148 | 95 | 148 | 95 |
| WBLB | 90 | 28 | 90 | 28 |
| WL | 61 | 51 | 61 | 51 |
| RWL | 60 | 52 | 60 | 52 |
| WBL | 52 | 15 | 52 | 27 |
| xr | 25 | 15 | 25 | 22 |
| RBL | 1 | 0 | 1 | 0 |
| rm | 0 | 1 | 0 | 1 |
| **total** | **1782** | **1603** | **1827** | **1948** |

Without the strap Q is 11.1% above QB. With it QB is 6.6% above Q, inside the 10% that the cell allows but no longer within 1% as in run l2. Most of the change is QB's capacitance to VDD, which rose from 464 aF at the sizes of run l2 to 673 aF. The strap's length was not varied at these sizes.

## Run l4: DRC and LVS of the bitcell over a size grid

Each point of the grid below was drawn as `habsize sweep` draws one (its own size file, `xschem/netlist.tcl` to its own netlist, `layout/ppn10t.tcl` under `HABSIZE_SIZES` and `HABSIZE_GDS`), and judged by `signoff run check.toml --only drc,lvs -j 1` from a configuration in its folder that holds the bitcell alone. At commit `b2fa6bc`, 2026-12-26, three points at once on 3 of the machine's 8 cores, 322 s for 150 points.

| Size | Values (um) |
|---|---|
| PG width | 0.42, 0.63, 0.84, 1.05, 1.26 |
| PU width | 0.42, 0.63, 0.84 |
| PD width | 0.42, 0.84 |
| PX width | 0.84, 1.05, 1.26, 1.47, 1.65 |
| lengths, RA and RD | as committed: 0.35 for the low-threshold devices, RA 0.42/0.15, RD 0.42/0.50 |

All 150 points and the committed sizes pass both checks: no violation in KLayout's deck or Magic's rules, and 10 devices and 10 ports matching. The outlines that the script prints range from 19.478 to 29.797 um².

The sizes of `habsize first` (PD 0.42, PU 0.42, PX 0.84, PG 0.42 um wide, RA and RD 0.42/0.15 um) were drawn the same way in the same run and give 6.835 by 2.760 um, 18.865 um².
