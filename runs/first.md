# Hand sizing runs

## Run f0: hand figures at the starting sizes

At the starting sizes (PD 0.84, PG 0.63, PU 0.42, PX 0.84, RA and RD 0.42, lengths 0.35 and 0.15), the hand figures of `habsize/first.tcl` against `signoff sim signoff/ppn10t.toml levels read_cell --corner tt --samples 0` on the extracted cell, 2026-12-25, with C_cell = 0.85 fF (crbl of this run, 0.8469 fF) and the read_cell load at 17.25 fF. PD is stronger than PG here, so the cell ratio equation is held with its two devices unlike.

| Figure | Hand | Bench | Error |
|---|---|---|---|
| vm (mV) | 610.8 | 613.58 | -0.5% |
| v0 (mV) | 150.5 | 152.54 | -1.3% |
| v1 (mV) | 70.74 | 62.78 | +12.7% |
| iread (uA) | 32.39 | 29.87 | +8.4% |
| tread (ps) | 27.94 | 38.87 | -28.1% |

## Run f1: habsize first from the starting sizes

`habsize first ppn10t -vdd 1.2` on the starting sizes, 2026-12-25, 10 s on 4 cores. Pass 1 measured the devices at the starting sizes and found every width at its least but PX. Pass 2 measured again at those widths (the 0.42 um nfet_01v8_lvt has Vt 483.5 mV against 514.0 mV at 0.84 um) and found the same widths, so the command wrote them.

| Device | Needs (um) | Written (W/L, um) | Set by |
|---|---|---|---|
| PU | | 0.42/0.35 | weakest pull-up that the kit models |
| PX | | 0.84/0.35 | twice PU, for node X |
| PG | 0.137 | 0.42/0.35 | pull-up ratio at most 2.041, raised to the kit's least W |
| PD | 0.041 | 0.42/0.35 | cell ratio at least 0.0985, raised to the kit's least W |
| RA, RD | 0.024 | 0.42/0.15 | read current 1.84 uA for 0.5 ns, raised to the kit's least W |

The run used C_cell = 0.85 fF from run f0. Run f2 measured 0.864 fF at the new sizes, and `habsize first` run again with that figure wrote the same sizes and the committed `runs/ppn10t/first.txt` (one pass, since the widths of the file already repeat). The bitcell shrinks from 21.106 to 18.796 um².

## Run f2: hand figures against the extracted cell

`tclsh tests/sim/first.test` at the sizes of run f1, 2026-12-25, on 4 cores, 21 s: the device runs of `habsize first` in process, then `signoff sim signoff/ppn10t.toml levels --corner tt --samples 0`, the same for the snm bench, and `signoff sim signoff/ppn10t.toml read_cell --corner tt --samples 0 --at cload=1.7488e-14` on the extracted cell.

| Figure | Hand | Bench | Error | Tolerance |
|---|---|---|---|---|
| vm (mV) | 627.2 | 634.75 | -1.2% | 10% |
| v0 (mV) | 180.2 | 185.14 | -2.7% | 15% |
| v1 (mV) | 112.9 | 101.03 | +11.7% | 25% |
| v1, snm write curve at QB = 0 (mV) | 112.9 | 101.03 | +11.7% | 25% |
| iread (uA) | 32.39 | 29.867 | +8.4% | 15% |
| C_cell (fF) | 0.864 | 0.86376 | +0.0% | 10% |
| tread (ps) | 28.33 | 39.23 | -27.8% | 35% |
