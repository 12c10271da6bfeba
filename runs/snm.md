# snm bench runs

## Run s1: the snm rows in sign-off

`signoff run signoff/ppn10t.toml -v` on the extracted cell with the starting sizes of `sizes/ppn10t.param`, 2026-12-24, on 8 cores. Five corners at 1.2 V and 27 C, each with nominal devices and with 40 mismatch samples (seeds 1 to 40). The tables were printed by `tclsh runs/snm_table.tcl` from the run folder `build/signoff/ppn10t/spec`. Figures are in mV, and "none" is a butterfly that has no margin under the definition of the design notes.

Nominal devices, each figure as the bench printed it:

| Corner | hsnm | rsnm | wsnm | hsnm_0v9 | rsnm_0v9 | wsnm_0v9 | hsnm_0v6 |
|---|---|---|---|---|---|---|---|
| tt | 490.92 | 490.92 | 558.68 | 352.18 | 352.18 | none | 175.90 |
| ss | 510.06 | 510.06 | 559.47 | 375.69 | 375.69 | none | 212.60 |
| ff | 470.37 | 470.37 | 552.92 | 334.30 | 334.30 | none | 144.87 |
| sf | 481.80 | 481.80 | 503.82 | 381.46 | 381.46 | 411.73 | 250.72 |
| fs | 463.99 | 463.99 | none | 270.81 | 270.81 | none | 71.11 |

Mismatch, with mean minus three sigma as signoff computed it:

| Corner | hsnm mean-3σ | hsnm_0v9 mean-3σ | hsnm_0v6 mean-3σ | samples with a wsnm | wsnm range |
|---|---|---|---|---|---|
| tt | 470.1 | 326.1 | 141.8 | 40 of 40 | 536.08 to 571.88 |
| ss | 487.9 | 348.0 | 176.8 | 39 of 40 | 535.29 to 574.15 |
| ff | 450.3 | 310.9 | 113.9 | 40 of 40 | 531.56 to 564.88 |
| sf | 455.3 | 353.1 | 222.0 | 40 of 40 | 479.30 to 519.02 |
| fs | 444.8 | 244.7 | 41.1 | 0 of 40 | none |

The rsnm figures equal the hsnm ones in every run, because RWL reaches only RA and the storage nodes do not see a read. The hsnm and rsnm rows are met with 445 mV at fs against 150 mV. The wsnm rows are not, because at fs the write butterfly has no narrowest line that meets both curves (see below).

## Run s2: the weak write access fault

The patch `tests/faults/weak_write_access.patch` applied to a copy of the project, then `make netlists layout benches` and `signoff sim signoff/ppn10t.toml snm --samples 0` on the extracted cell, 2026-12-24.

| Corner | wsnm, starting sizes (s1) | wsnm, PG 0.42/0.70 |
|---|---|---|
| tt | 558.68 | 458.81 |
| ss | 559.47 | 475.63 |
| ff | 552.92 | 442.82 |
| sf | 503.82 | 458.4 |
| fs | none | none |

The cut write access takes 45 to 110 mV off WSNM, nowhere near the 150 mV limit, as the design review's R1 foresaw. The faults check of run b2 (`runs/budget.md`) ran the same patch and printed the same five figures. Since `spec:wsnm_nominal` fails at fs already, the fault cannot turn a passing item into a failing one, and it stays in `signoff/pending` with these figures.

## Run s3: second method for hsnm

`signoff sim signoff/ppn10t.toml snm_check --corner tt --samples 0`, then the same with `--samples 4`, against run s1's tt figures and `signoff sim signoff/ppn10t.toml snm --corner tt --samples 4`, extracted cell, 2026-12-24. The snm_check bench holds Q - QB at sqrt(2) u with a behavioural source on one node, sweeps u, and repeats with the source on the other node, so ngspice solves each curve on the rotated axis directly. Its measures take the largest half-difference of Q + QB on each side of the metastable point. No Tcl and no resampling are involved. A sample index gives the same seed in both benches.

| Run | snm routine, left / right / hsnm | snm_check, left / right / hsnm | Difference |
|---|---|---|---|
| tt nominal | 490.92 / 490.92 / 490.92 | 490.92 / 490.92 / 490.92 | 0.00 |
| tt sample 1 | 489.82 / 481.10 / 481.10 | 489.82 / 481.10 / 481.10 | 0.00 |
| tt sample 2 | 489.68 / 481.28 / 481.28 | 489.68 / 481.28 / 481.28 | 0.00 |
| tt sample 3 | 499.01 / 481.81 / 481.81 | 499.01 / 481.81 / 481.81 | 0.00 |
| tt sample 4 | 479.33 / 495.54 / 479.33 | 479.33 / 495.54 / 479.33 | 0.00 |

The two methods agree to 0.01 mV, with the smaller lobe on the right in three samples and on the left in one.

## Run m1: noise sources against the rotated square

`make test`, whose `tests/sim/snm_methods.test` runs `signoff sim signoff/ppn10t.toml snm snm_open --corner tt,ss,ff,sf,fs --schematic --samples 0` and `signoff sim signoff/ppn10t.toml snm_open --corner tt,ss,ff,sf,fs --schematic --samples 10`, starting sizes, 2026-12-25, on 8 cores. Both methods come from one instance of the schematic cell with its loop opened in each snm_open run, so they see the same devices. The test prints the lines below, which the table of `doc/ppn10t.md` summarises.

| Corner | hsnm, 11 runs within 10 mV | hsnm largest gap | rsnm, 11 runs within 10 mV | rsnm largest gap | wsnm, runs within 10 mV |
|---|---|---|---|---|---|
| tt | 11 | 0.70 | 11 | 0.65 | none |
| ss | 11 | 0.63 | 11 | 0.63 | none |
| ff | 11 | 0.60 | 11 | 0.67 | none |
| sf | 11 | 0.61 | 11 | 0.65 | none |
| fs | 11 | 0.58 | 11 | 0.60 | none |

The wsnm comparison has no flip in any run, since no noise up to 1.2 V brings the old '1' back. The rotated square gives 540.06 to 569.15 mV at tt, 539.00 to 569.55 at ss, 535.56 to 563.28 at ff and 482.81 to 513.38 at sf over the 11 runs, and none at fs. These five cases are the listed misses `snm-methods-wsnm-CORNER` of `tests/sim/misses.txt`.

The forced-node curves of the snm bench and the open-loop curves of snm_open, both with nominal devices, differ by at most 1.81, 2.03, 1.53, 2.49 and 1.20 uV at tt, ss, ff, sf and fs, over hold, read and write and both halves.

## Run w1: the two write definitions on the same butterflies

`signoff sim signoff/ppn10t.toml snm --corner tt,ss,ff,sf,fs --samples 40 -j 4 --out build/w1` on the extracted cell with the starting sizes, 2026-12-25, on 4 cores. That is 205 runs (nominal and samples 1 to 40 at each corner), each with a write butterfly at 1.2 V and at 0.9 V. Both definitions were then applied to the same 410 pairs of curve files: the first one (the narrowest turning point of the gap, `habsize/snm.tcl` at commit 9707b95) and the present one (the smallest square up to the rail line, design review R8 to R11).

| Corner | Supply | Runs | Figures, first definition | Of those unchanged | Figures, present definition | On the rail line | Range (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 41 | 41 | 41 | 41 | 0 | 536.08 to 571.88 |
| ss | 1.2 V | 41 | 40 | 40 | 41 | 0 | 535.29 to 574.15 |
| ff | 1.2 V | 41 | 41 | 41 | 41 | 0 | 531.56 to 564.88 |
| sf | 1.2 V | 41 | 41 | 41 | 41 | 0 | 479.30 to 519.02 |
| fs | 1.2 V | 41 | 0 | - | 41 | 41 | 577.20 to 612.26 |
| tt | 0.9 V | 41 | 0 | - | 41 | 41 | 457.29 to 499.08 |
| ss | 0.9 V | 41 | 0 | - | 41 | 41 | 442.69 to 488.55 |
| ff | 0.9 V | 41 | 0 | - | 41 | 41 | 462.13 to 499.75 |
| sf | 0.9 V | 41 | 32 | 32 | 41 | 9 | 395.82 to 429.75 |
| fs | 0.9 V | 41 | 0 | - | 41 | 41 | 504.75 to 544.70 |

All 195 figures of the first definition are unchanged to 0.01 mV, and the other 215 butterflies now have one. Of those, 214 lie on the rail line. The one that does not, ss sample 21 at 1.2 V, narrows to 571.14 mV and widens by only 0.2 mV before Q(QB) ends, less than the 1 mV turn, so the first definition found no neck there. The recorded cases of `tests/cases/snm/recorded/` are seven of these pairs, rounded to 0.1 uV.

## Run s4: the snm rows with the present write definition

`signoff run signoff/ppn10t.toml --only spec -v` on the extracted cell with the starting sizes, 2026-12-25, on 6 cores, 154 s, then `tclsh runs/snm_table.tcl`. The hold and read figures are those of run s1. A write figure marked ≤ lies on the rail line and is an upper bound.

| Corner | hsnm | rsnm | wsnm | hsnm_0v9 | rsnm_0v9 | wsnm_0v9 | hsnm_0v6 |
|---|---|---|---|---|---|---|---|
| tt | 490.92 | 490.92 | 558.68 | 352.18 | 352.18 | ≤ 483.01 | 175.90 |
| ss | 510.06 | 510.06 | 559.47 | 375.69 | 375.69 | ≤ 470.33 | 212.60 |
| ff | 470.37 | 470.37 | 552.92 | 334.30 | 334.30 | ≤ 485.87 | 144.87 |
| sf | 481.80 | 481.80 | 503.82 | 381.46 | 381.46 | 411.73 | 250.72 |
| fs | 463.99 | 463.99 | ≤ 599.15 | 270.81 | 270.81 | ≤ 528.82 | 71.11 |

| Corner | hsnm mean-3σ | wsnm mean-3σ | hsnm_0v9 mean-3σ | wsnm_0v9 mean-3σ | hsnm_0v6 mean-3σ | samples with a wsnm | wsnm / wsnm_0v9 on the rail line | wsnm range |
|---|---|---|---|---|---|---|---|---|
| tt | 470.1 | 533.2 | 326.1 | 453.5 | 141.8 | 40 of 40 | 0 / 40 | 536.08 to 571.88 |
| ss | 487.9 | 532.5 | 348.0 | 437.9 | 176.8 | 40 of 40 | 0 / 40 | 535.29 to 574.15 |
| ff | 450.3 | 528.3 | 310.9 | 458.8 | 113.9 | 40 of 40 | 0 / 40 | 531.56 to 564.88 |
| sf | 455.3 | 476.4 | 353.1 | 385.8 | 222.0 | 40 of 40 | 0 / 9 | 479.30 to 519.02 |
| fs | 444.8 | 573.4 | 244.7 | 498.0 | 41.1 | 40 of 40 | 40 / 40 | 577.20 to 612.26 |

The wsnm row is met with 476.4 mV at sf against 150 mV, and wsnm_nominal with 503.82 mV at sf. At fs, the slow-NMOS, fast-PMOS corner, where the write trip is lowest and the fast PMOS lift curve A away from the held-down Q, every sample's figure is on the rail line, and at 0.9 V so is every figure except 32 at sf.

## Run s5: the weak write access fault with the present definition

The patch `tests/faults/weak_write_access.patch` applied to a copy of the project, then `make netlists layout benches` and `signoff sim signoff/ppn10t.toml snm --corner tt,ss,ff,sf,fs --samples 0 -j 2` on the extracted cell, 2026-12-25.

| Corner | wsnm, starting sizes (s4) | wsnm, PG 0.42/0.70 | wsnm_0v9, PG 0.42/0.70 |
|---|---|---|---|
| tt | 558.68 | 458.81 | ≤ 398.16 |
| ss | 559.47 | 475.63 | ≤ 409.59 |
| ff | 552.92 | 442.82 | ≤ 381.21 |
| sf | 503.82 | 458.40 | 386.85 |
| fs | ≤ 599.15 | ≤ 422.38 | ≤ 271.90 |

The four figures that run s2 gave are unchanged, and fs now reads 422.38 mV. With the fault, wsnm_nominal is still met by 272 mV, so the fault is not caught and stays in `signoff/pending` with these figures.

## Run m2: noise sources against the rail-bounded square

`tclsh tests/all.tcl -testdir tests/sim` (the simulation half of `make test`) with the present write definition, starting sizes, 2026-12-25, on 4 cores, 75 s. The runs are those of run m1. The hsnm and rsnm agreements and the curve differences are as in run m1, and `tests/sim/snm_supply.test` passed: the snm bench started at 0.9 V stopped with exit code 3.

| Corner | wsnm square, 11 runs (mV) | On the rail line | wsnm_noise |
|---|---|---|---|
| tt | 540.06 to 569.15 | 0 | no flip |
| ss | 539.00 to 569.55 | 0 | no flip |
| ff | 535.56 to 563.28 | 0 | no flip |
| sf | 482.81 to 513.38 | 0 | no flip |
| fs | ≤ 582.86 to 611.26 | 11 | no flip |

fs is the rail-bounded case of the design review's R11. No noise up to 1.2 V brings the old '1' back there either, so the square's upper bound cannot be checked against a flip, and `snm-methods-wsnm-fs` stays a listed miss with these figures.

## Run s6: the snm rows at the sizes of habsize first

`signoff run signoff/ppn10t.toml -v` on the extracted cell with the sizes of run f1 of `runs/first.md` (every W 0.42 um but PX at 0.84 um), 2026-12-25, on 6 cores, 151 s for the whole run, then `tclsh runs/snm_table.tcl`. A write figure marked ≤ lies on the rail line and is an upper bound.

| Corner | hsnm | rsnm | wsnm | hsnm_0v9 | rsnm_0v9 | wsnm_0v9 | hsnm_0v6 |
|---|---|---|---|---|---|---|---|
| tt | 477.81 | 477.81 | 548.06 | 343.79 | 343.79 | ≤ 466.40 | 171.49 |
| ss | 500.46 | 500.46 | 547.40 | 367.53 | 367.53 | ≤ 457.48 | 204.53 |
| ff | 452.56 | 452.56 | 543.15 | 324.89 | 324.89 | ≤ 466.59 | 144.16 |
| sf | 476.61 | 476.61 | 496.37 | 377.67 | 377.67 | 402.66 | 249.98 |
| fs | 432.36 | 432.36 | ≤ 578.47 | 247.31 | 247.31 | ≤ 485.42 | 58.32 |

| Corner | hsnm mean-3σ | wsnm mean-3σ | hsnm_0v9 mean-3σ | wsnm_0v9 mean-3σ | hsnm_0v6 mean-3σ | samples with a wsnm | wsnm / wsnm_0v9 on the rail line | wsnm range |
|---|---|---|---|---|---|---|---|---|
| tt | 453.9 | 514.8 | 310.6 | 427.4 | 131.7 | 40 of 40 | 0 / 40 | 528.15 to 576.68 |
| ss | 475.5 | 512.7 | 333.9 | 416.9 | 164.0 | 40 of 40 | 0 / 40 | 526.19 to 578.33 |
| ff | 429.6 | 511.2 | 294.0 | 429.9 | 106.2 | 40 of 40 | 0 / 40 | 524.64 to 569.32 |
| sf | 447.9 | 462.5 | 347.3 | 366.0 | 220.6 | 40 of 40 | 0 / 0 | 476.75 to 526.27 |
| fs | 403.9 | 541.9 | 210.3 | 421.3 | 21.3 | 40 of 40 | 40 / 40 | 555.91 to 607.04 |

Every binding row that run s4 met is still met: hsnm and rsnm 403.9 mV at fs (444.8 at the starting sizes), wsnm 462.5 mV at sf (476.4), wsnm_nominal 496.37 mV at sf (503.82), and the area 18.796 um² (21.106). Halving PD costs 41 mV of hsnm mean-3σ at fs, and retention at 0.6 V falls from 41.1 to 21.3 mV at fs, still met. DRC, LVS and extraction pass.

## Run s7: the weak write access fault at the sizes of habsize first

The fault entry of run s6, with `tests/faults/weak_write_access.patch` now doubling the length of PG only, since PG is already at 0.42 um. Figures from the post logs of `build/signoff/ppn10t/faults/weak_write_access/run`.

| Corner | wsnm, run s6 | wsnm, PG 0.42/0.70 | wsnm_0v9, PG 0.42/0.70 |
|---|---|---|---|
| tt | 548.06 | 479.94 | ≤ 406.54 |
| ss | 547.40 | 493.55 | ≤ 418.27 |
| ff | 543.15 | 464.63 | ≤ 388.64 |
| sf | 496.37 | 464.09 | 384.46 |
| fs | ≤ 578.47 | ≤ 460.27 | ≤ 293.67 |

wsnm_nominal stays met by 310 mV with the fault, so it is not caught and stays in `signoff/pending` with these figures.

## Run m3: the simulation tests at the sizes of habsize first

`tclsh tests/all.tcl -testdir tests/sim` at the sizes of run f1, 2026-12-25, on 6 cores, 60 s. The two SNM methods agree within 0.81 mV for hsnm and rsnm in 11 of 11 runs at every corner, and the forced-node and open-loop curves within 1.35 uV.

| Corner | wsnm square, 11 runs (mV) | On the rail line | wsnm_noise |
|---|---|---|---|
| tt | 524.38 to 562.04 | 0 | no flip |
| ss | 522.28 to 561.15 | 0 | no flip |
| ff | 520.53 to 556.79 | 0 | no flip |
| sf | 470.90 to 509.46 | 0 | no flip |
| fs | ≤ 556.81 to 595.21 | 11 | no flip |

The square-law write trip of `habsize/hand.tcl` gives 365.4 mV at tt against 411.7 mV of the write_trip bench, 11.2% low and past the 10% of `hand-against-bench`, now a listed miss. The estimate holds QB at 0.2 V while PGL pulls Q to VM. With PD no wider than PG, PGR lifts QB further before the flip, which weakens PUR, and the estimate meets the bench with QB at about 0.37 V (`::habsize::hand::trip` with its qb argument, on the constants of this run).
