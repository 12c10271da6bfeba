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
