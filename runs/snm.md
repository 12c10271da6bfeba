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

## Run s8: the weak write access fault in the square-law model

Runs s8 to s10 are the weak write access study of design review R15. With runs s5 and s7 they are the third recorded attempt at the fault, which cuts PG to 0.42/0.70 um. They look for the PG strength at which wsnm_nominal (nominal devices, 1.2 V) falls to its 150 mV limit at sf and fs, with every other size as picked in run pk1 of `runs/pick.md`. All three ran on 2 cores on Fri Dec 25 2026 and were done by 17:48 UTC (`date`), at commit 98c6ef3 (`git rev-parse --short HEAD`) with the model procedures `::habsize::hand::wsnm` and `::habsize::hand::weakest` added to the hand estimate and not yet committed.

The device constants are those of the hand bench's single-device run on the schematic, which fits k and Vt of each device to two saturation currents:

    signoff sim signoff/ppn10t.toml hand write_trip --corner tt,sf,fs --schematic --samples 0 -j 2 --out OUT

| Device | sf k (uA/V2) | sf Vt (mV) | fs k (uA/V2) | fs Vt (mV) |
|---|---|---|---|---|
| PG, 0.42/0.35 | 155.3 | 367.0 | 173.6 | 525.1 |
| PD, 1.26/0.35 | 615.6 | 435.5 | 658.5 | 541.8 |
| PU, 0.42/0.35 | 57.1 | 400.4 | 53.9 | 99.0 |
| PX, 0.84/0.35 | 118.1 | 393.8 | 113.3 | 120.7 |

The model solves the write butterfly of the square-law cell (the cell of the design notes' Model cell section, with these constants in place of its own) in 1 mV steps, with PG's k multiplied by a strength, and takes WSNM with the snm routine. `weakest` halves the bracket of strengths 12 times and returns the least strength whose WSNM is at least the limit, with the strength just below it:

    tclsh habsize/hand.tcl weakest 1.2 0.15 1.0 0.05 155.3e-6,0.367 615.6e-6,0.4355 57.1e-6,0.4004 118.1e-6,0.3938
    tclsh habsize/hand.tcl weakest 1.2 0.15 1.0 0.05 173.6e-6,0.5251 658.5e-6,0.5418 53.9e-6,0.099 113.3e-6,0.1207

| Corner | Model WSNM, PG 0.42/0.35 (mV) | Strength 0.5 (mV) | Strength at 150 mV | WSNM there / just below (mV) | Length by W/L (um) | W/L |
|---|---|---|---|---|---|---|
| sf | 467.80 | 383.84 | 0.27845 | 150.26 / 149.85 | 1.26 | 0.334 |
| fs | 475.25 | ≤ 219.45 | 0.44150 | 150.21 / 149.93 | 0.79 | 0.530 |

The figures at strengths 1 and 0.5 are from `tclsh habsize/hand.tcl wsnm 1.2 STRENGTH` with the same constants. In square law k is proportional to W/L at a fixed Vt, so a strength s stands for PG 0.42 um wide and 0.35/s um long. At 0.35 um the model gives 467.80 mV at sf and 475.25 mV at fs, against 477.27 and ≤ 519.00 mV of the schematic (run s9).

The device does not scale as W/L, so the same bench was run on a copy of the project with lpg set in the size file, then `make netlists` and

    signoff sim signoff/ppn10t.toml hand --corner sf,fs --schematic --samples 0 -j 2 --out OUT/L

for each length L. At fs from 1.6 um the trip estimate finds no root and the bench fails after its device run, and there the constants were read from that run's log with `::habsize::hand::constants`. The model then took PG's own constants at each length with `tclsh habsize/hand.tcl wsnm 1.2 1 K,VT...`.

| lpg (um) | W/L | sf PG k (uA/V2), Vt (mV) | sf model WSNM (mV) | fs PG k (uA/V2), Vt (mV) | fs model WSNM (mV) |
|---|---|---|---|---|---|
| 0.35 | 1.200 | 155.3, 367.0 | 467.80 | 173.6, 525.1 | 475.25 |
| 0.70 | 0.600 | 97.2, 382.5 | 418.88 | 99.1, 486.7 | ≤ 329.34 |
| 0.90 | 0.467 | 82.7, 391.5 | 386.33 | 82.3, 483.4 | ≤ 245.84 |
| 1.00 | 0.420 | 77.2, 395.3 | ≤ 367.59 | 76.2, 482.8 | ≤ 205.08 |
| 1.10 | 0.382 | 73.7, 401.4 | ≤ 351.27 | 71.9, 484.4 | ≤ 172.19 |
| 1.17 | 0.359 | 70.7, 403.9 | ≤ 337.51 | 68.6, 484.7 | 148.67 |
| 1.20 | 0.350 | 69.4, 404.7 | ≤ 331.17 | 67.2, 484.7 | 138.43 |
| 1.33 | 0.316 | 63.8, 406.9 | ≤ 301.00 | 61.5, 484.1 | 94.37 |
| 1.60 | 0.263 | 53.6, 407.9 | ≤ 225.07 | 51.5, 481.9 | 10.47 |
| 1.80 | 0.233 | 47.5, 407.5 | ≤ 159.68 | 45.6, 480.0 | fails |
| 1.84 | 0.228 | 46.5, 407.4 | ≤ 147.95 | 44.6, 479.6 | fails |
| 2.00 | 0.210 | 42.6, 406.7 | 107.32 | 40.8, 478.2 | fails |
| 2.20 | 0.191 | 38.4, 405.8 | 61.87 | 36.9, 476.5 | fails |
| 2.40 | 0.175 | 35.0, 404.8 | 21.18 | 33.6, 474.9 | fails |

"fails" is a model write that the old state survives. Doubling the length leaves PG 0.63 of its k at sf and 0.57 at fs, not 0.50, and at 2.40 um 0.225 at sf against 0.146 by W/L, because the short device is held back by velocity saturation. Vt moves as well, about 40 mV up at sf and 40 to 50 mV down at fs. With PG's own constants the model reaches 150 mV between 1.80 and 1.84 um at sf (about 1.83 um, W/L 0.23) and just under 1.17 um at fs (W/L 0.36). Both model answers are shorter than the sweep's 2.40 and 1.33 um (run s9). The model also leaves out body effect and conduction below threshold, and the rest of the difference was not traced.

## Run s9: the weak write access fault in a length sweep on the schematic

`make netlists layout benches` once, then from the project's root with `PATH=$PWD/bin:$PATH`, first the full range at each corner:

    habsize sweep ppn10t -vary {wpg 0.42:0.42:0.42 lpg 0.35:3.50:0.35} -corners {sf} -benches snm -out runs/ppn10t/studies/weak_write -j 2
    habsize sweep ppn10t -vary {wpg 0.42:0.42:0.42 lpg 0.35:3.50:0.35} -corners {fs} -benches snm -out runs/ppn10t/studies/weak_write -j 2

Both stopped and wrote no table. At sf the run of 3.15 um gave `wsnm = failed` (the curves cross again, so the old state survives the write), and at fs the run of 1.75 um gave `wsnm_0v9 = failed` for the same reason. The edges were then found by one-point sweeps written outside the repository, and the kept sweeps below cover every length up to them. Each was run as the commands above with its own `-vary` and `-corners`, and all of them are written under the study's folder, so that `habsize pick` and `habsize sheet` never read them.

| Sweep | lpg (um) | Corner | Points |
|---|---|---|---|
| sweep-1 | 0.35 to 2.80 by 0.35 | sf | 8 |
| sweep-2 | 0.35 to 1.40 by 0.35 | fs | 4 |
| sweep-3 | 2.10 to 2.45 by 0.01 | sf | 36 |
| sweep-4 | 1.05 to 1.40 by 0.01 | fs | 36 |
| sweep-5 | 2.80 to 3.14 by 0.02 | sf | 18 |
| sweep-6 | 1.40 to 1.69 by 0.01 | fs | 30 |

The one-point sweeps `-vary {wpg 0.42:0.42:0.42 lpg 3.15:3.15:3.15} -corners {sf}` and `-vary {wpg 0.42:0.42:0.42 lpg 1.70:1.70:1.70} -corners {fs}` stop as the full ranges did, at sf with `wsnm = failed` and at fs with `wsnm_0v9 = failed` (its wsnm printed 40.05 mV).

| lpg (um) | W/L | wsnm sf (mV) | wsnm fs (mV) | wsnm_0v9 sf (mV) | wsnm_0v9 fs (mV) | Area (um²) | Sweep |
|---|---|---|---|---|---|---|---|
| 0.35 | 1.200 | 477.27 | ≤ 519.00 | 396.49 | ≤ 447.42 | 23.501 | 1, 2 |
| 0.70 | 0.600 | 445.90 | ≤ 410.13 | 378.68 | ≤ 277.26 | 25.630 | 1, 2 |
| 1.05 | 0.400 | 410.01 | ≤ 271.60 | 358.87 | ≤ 118.77 | 28.610 | 1, 2 |
| 1.40 | 0.300 | ≤ 358.63 | 125.47 | 336.88 | 45.04 | 31.591 | 1, 2 |
| 1.69 | 0.249 | | 42.55 | | 0.98 | 34.060 | 6 |
| 1.75 | 0.240 | ≤ 296.75 | stops | 313.63 | stops | 34.571 | 1 |
| 2.10 | 0.200 | ≤ 224.84 | | ≤ 284.87 | | 37.551 | 1 |
| 2.45 | 0.171 | ≤ 137.43 | | ≤ 250.16 | | 40.531 | 1 |
| 2.80 | 0.150 | 57.54 | | ≤ 204.46 | | 43.512 | 1 |
| 3.14 | 0.134 | 0.52 | | ≤ 128.98 | | 46.407 | 5 |
| 3.15 | 0.133 | stops | | | | 46.492 | stopped |

Around the crossings (sweeps 3 and 4):

| Corner | lpg (um) | wsnm (mV) | lpg (um) | wsnm (mV) | Crossing (um) | W/L | Area (um²) |
|---|---|---|---|---|---|---|---|
| sf | 2.40 | ≤ 150.83 | 2.41 | ≤ 148.16 | 2.40 | 0.175 | 40.106 |
| fs | 1.32 | ≤ 153.80 | 1.33 | ≤ 149.92 | 1.33 | 0.316 | 30.995 |

Through the crossing the figure falls by about 2.7 mV for each 10 nm of length at sf and 3.9 mV at fs, all on the rail line, so each is an upper bound (design review R11). wsnm at sf falls on to 0.52 mV at 3.14 um and the write fails at 3.15 um. At fs the 0.9 V write fails first, at 1.70 um, while wsnm is still 40 to 43 mV, so the sweep cannot reach the length where the 1.2 V write fails there.

`layout/ppn10t.tcl` drew every point, up to 3.50 um in the stopped full-range sweeps (49.47 um²). The cell grows in height by about the added length (2.760 um at 0.35 um, 5.810 um at 3.50 um), 0.85 um² for each 0.1 um. Note that the fault's own length of 0.70 um gives 25.630 um², past the 25 um² of the area row. DRC and LVS were not run at these lengths.

## Run s10: the crossings on the extracted cell

A copy of the project (`rsync -a --exclude build ./ COPY/`, COPY a folder outside the project), holding 98c6ef3 and the model procedures with the uncommitted changes to other files undone, with lpg set in its size file for each length and then, in the copy with `PATH=COPY/bin:$PATH`:

    make netlists layout benches
    signoff sim signoff/ppn10t.toml snm --corner sf,fs --samples 0 -j 2 --out build/ext/lpg-L

Each extracted netlist carries PGL and PGR at the length set. The schematic figures are those of run s9, and the verdict is the one that `signoff sim` printed for wsnm_nominal over the two corners.

| lpg (um) | W/L | sf extracted (mV) | sf schematic (mV) | fs extracted (mV) | fs schematic (mV) | wsnm_nominal at sf and fs |
|---|---|---|---|---|---|---|
| 0.70 | 0.600 | 446.64 | 445.90 | ≤ 398.56 | ≤ 410.13 | met |
| 1.20 | 0.350 | ≤ 386.97 | | ≤ 171.19 | ≤ 205.51 | met |
| 1.24 | 0.339 | ≤ 380.29 | | ≤ 153.94 | ≤ 187.57 | met |
| 1.25 | 0.336 | ≤ 378.61 | | ≤ 149.87 | ≤ 183.15 | missed at fs |
| 1.30 | 0.323 | ≤ 370.12 | | ≤ 131.17 | ≤ 161.83 | missed at fs |
| 1.33 | 0.316 | ≤ 364.97 | | 121.20 | ≤ 149.92 | missed at fs |
| 1.35 | 0.311 | ≤ 361.51 | | 114.72 | ≤ 142.44 | missed at fs |
| 1.40 | 0.300 | ≤ 352.76 | ≤ 358.63 | 98.99 | 125.47 | missed at fs |
| 1.70 | 0.247 | ≤ 296.74 | | 17.75 | | missed at fs |
| 2.30 | 0.183 | ≤ 155.67 | ≤ 176.93 | fails | | not measured at fs |
| 2.31 | 0.182 | ≤ 152.87 | ≤ 174.38 | fails | | not measured at fs |
| 2.32 | 0.181 | ≤ 150.06 | ≤ 171.81 | fails | | not measured at fs |
| 2.33 | 0.180 | ≤ 147.25 | ≤ 169.23 | fails | | not measured at fs |
| 2.35 | 0.179 | ≤ 141.60 | ≤ 164.03 | fails | | not measured at fs |
| 2.40 | 0.175 | ≤ 127.48 | ≤ 150.83 | fails | | not measured at fs |
| 2.45 | 0.171 | ≤ 113.60 | ≤ 137.43 | fails | | not measured at fs |

"fails" is a write that the old state survives, at 1.2 V and at 0.9 V. The fault's own length gives the figures of run pk4 to the last digit. On the extracted cell wsnm_nominal falls to 150 mV at 1.25 um at fs (W/L 0.336, 3.6 times the committed length) and at 2.32 um at sf (W/L 0.181). Near the crossings the extracted cell reads 21 to 34 mV below the schematic, while at 0.70 um the two are within 12 mV. The cause was not traced. tt, ss and ff were not run.

With the fault as specified (PG 0.42/0.70) wsnm_nominal stays at 398.56 mV or more at sf and fs, 249 mV above its limit, so the fault is still not caught.

## Run s11: the weak write access fault in a length sweep on the schematic, at the sizes of b2fa6bc

Runs s11 to s13 repeat the weak write access study of runs s8 to s10 at the sizes of commit b2fa6bc: PD 0.42/0.35, PX 1.65/0.35 and RD 0.42/0.50 um, with PU 0.42/0.35, PG 0.42/0.35 and RA 0.42/0.15 um as before. Every size but lpg is that of `sizes/ppn10t.param`. All three ran on at most 3 cores (`taskset -c 3,4,5` and `-j 3` for every simulation, one thread per ngspice run) on Sat Dec 26 2026 between 13:20 and 13:42 UTC (`date -u`), at commit b2fa6bc (`git rev-parse --short HEAD`) with nothing changed in the project.

`make netlists layout benches` once, then from the project's root with `PATH=$PWD/bin:$PATH`, first the full range at each corner:

    taskset -c 3,4,5 habsize sweep ppn10t -vary {wpg 0.42:0.42:0.42 lpg 0.35:3.50:0.35} -corners {sf} -benches snm -out runs/ppn10t/studies/weak_write -j 3
    taskset -c 3,4,5 habsize sweep ppn10t -vary {wpg 0.42:0.42:0.42 lpg 0.35:3.50:0.35} -corners {fs} -benches snm -out runs/ppn10t/studies/weak_write -j 3

Both stopped after 37 s and wrote no table. At sf the run of 3.15 um gave `wsnm = failed` (the curves cross again, so the old state survives the write), and at fs the run of 2.10 um gave `wsnm = failed` and `wsnm_0v9 = failed`. The edges were then found by one-point sweeps written outside the repository, halving the interval down to 0.01 um (58 s for both corners), and the kept sweeps below cover every length up to them. Each was run as the commands above with its own `-vary` and `-corners`, and all of them are written under the study's folder, so that `habsize pick` and `habsize sheet` never read them. The six kept sweeps and the two one-point stops below took 6 min 38 s.

| Sweep | lpg (um) | Corner | Points |
|---|---|---|---|
| sweep-7 | 0.35 to 2.80 by 0.35 | sf | 8 |
| sweep-8 | 0.35 to 1.75 by 0.35 | fs | 5 |
| sweep-9 | 2.10 to 2.45 by 0.01 | sf | 36 |
| sweep-10 | 1.05 to 1.40 by 0.01 | fs | 36 |
| sweep-11 | 2.80 to 3.14 by 0.02 | sf | 18 |
| sweep-12 | 1.75 to 1.85 by 0.01 | fs | 11 |

The one-point sweeps `-vary {wpg 0.42:0.42:0.42 lpg 3.15:3.15:3.15} -corners {sf}` and `-vary {wpg 0.42:0.42:0.42 lpg 1.86:1.86:1.86} -corners {fs}` stop, at sf with `wsnm = failed` (its wsnm_0v9 printed 52.68 mV) and at fs with `wsnm_0v9 = failed` (its wsnm printed 34.70 mV).

| lpg (um) | W/L | wsnm sf (mV) | wsnm fs (mV) | wsnm_0v9 sf (mV) | wsnm_0v9 fs (mV) | Area (um²) | Sweep |
|---|---|---|---|---|---|---|---|
| 0.35 | 1.200 | 491.93 | ≤ 551.48 | 400.24 | ≤ 445.51 | 24.858 | 7, 8 |
| 0.70 | 0.600 | 457.45 | ≤ 416.87 | 379.83 | ≤ 215.33 | 26.126 | 7, 8 |
| 1.05 | 0.400 | 418.71 | ≤ 253.20 | 357.05 | 118.12 | 29.085 | 7, 8 |
| 1.40 | 0.300 | ≤ 362.84 | 141.14 | 331.45 | 56.26 | 32.044 | 7, 8 |
| 1.75 | 0.240 | ≤ 289.13 | 56.59 | ≤ 301.15 | 11.43 | 35.004 | 7, 8 |
| 1.85 | 0.227 | | 36.61 | | 0.97 | 35.849 | 12 |
| 1.86 | 0.226 | | stops | | stops | 35.934 | stopped |
| 2.10 | 0.200 | ≤ 198.70 | | ≤ 263.00 | | 37.963 | 7 |
| 2.45 | 0.171 | 111.86 | | ≤ 209.53 | | 40.922 | 7 |
| 2.80 | 0.150 | 49.65 | | ≤ 104.24 | | 43.882 | 7 |
| 3.14 | 0.134 | 1.18 | | 53.59 | | 46.756 | 11 |
| 3.15 | 0.133 | stops | | | | 46.841 | stopped |

Around the crossings (sweeps 9 and 10):

| Corner | lpg (um) | wsnm (mV) | lpg (um) | wsnm (mV) | Crossing (um) | W/L | Area (um²) |
|---|---|---|---|---|---|---|---|
| sf | 2.27 | ≤ 151.90 | 2.28 | ≤ 149.33 | 2.28 | 0.184 | 39.485 |
| fs | 1.36 | 152.47 | 1.37 | 149.60 | 1.37 | 0.307 | 31.791 |

Through the crossing the figure falls by about 2.6 mV for each 10 nm of length at sf, on the rail line (an upper bound, design review R11), and 2.9 mV at fs, off it. wsnm at sf falls on to 1.18 mV at 3.14 um and the write fails at 3.15 um. At fs the 0.9 V write fails first, at 1.86 um, while wsnm is still 35 to 37 mV, so the sweep cannot reach the length where the 1.2 V write fails there (it fails by 2.10 um, in the full range).

`layout/ppn10t.tcl` drew every point, up to 3.50 um in the stopped full-range sweeps (49.800 um²). The cell grows in height by about the added length (2.940 um at 0.35 um, 5.890 um at 3.50 um), 0.85 um² for each 0.1 um past 0.70 um. Note that the fault's own length of 0.70 um gives 26.126 um², past the 25 um² of the area row. Signoff's drc passed at every drawn point, the ten of each stopped full-range sweep among them (read from their work folders). LVS was not run at these lengths.

## Run s12: the crossings on the extracted cell, at the sizes of b2fa6bc

A copy of the project (`rsync -a --exclude build ./ COPY/`, COPY a folder outside the project) at b2fa6bc, with lpg set in its size file for each length and then, in the copy with `PATH=COPY/bin:$PATH`:

    taskset -c 3,4,5 make -j 3 netlists layout benches
    taskset -c 3,4,5 signoff sim signoff/ppn10t.toml snm --corner sf,fs --samples 0 -j 3 --out build/ext/lpg-L

with `--corner tt,ss,ff,sf,fs` at 0.35 and 0.70 um. The 27 lengths took 6 to 10 s each, about 4 min in all. Each extracted netlist carries PGL and PGR at the length set (w=0.42 l=0.7 in that of 0.70 um). At the committed length and at the fault's own length:

| Corner | wsnm, PG 0.42/0.35 (mV) | wsnm, PG 0.42/0.70 (mV) | wsnm_0v9, PG 0.42/0.35 (mV) | wsnm_0v9, PG 0.42/0.70 (mV) |
|---|---|---|---|---|
| tt | 535.77 | 456.16 | ≤ 453.77 | ≤ 379.67 |
| ss | 536.99 | 475.49 | ≤ 448.16 | ≤ 401.04 |
| ff | 530.75 | 437.78 | ≤ 451.66 | ≤ 353.89 |
| sf | 493.99 | 458.06 | 401.01 | 380.11 |
| fs | ≤ 549.25 | ≤ 399.13 | ≤ 438.52 | ≤ 201.24 |

With PG at 0.42/0.70 `signoff sim` printed wsnm_nominal met, 399.13 mV at fs and 399.13 to 475.49 mV over the five corners. Around the crossings, at sf and fs, the schematic figures are those of run s11, and the verdict is the one that `signoff sim` printed for wsnm_nominal over the two corners.

| lpg (um) | W/L | sf extracted (mV) | sf schematic (mV) | fs extracted (mV) | fs schematic (mV) | wsnm_nominal at sf and fs |
|---|---|---|---|---|---|---|
| 0.70 | 0.600 | 458.06 | 457.45 | ≤ 399.13 | ≤ 416.87 | met |
| 1.20 | 0.350 | 394.83 | | 177.31 | 201.30 | met |
| 1.26 | 0.333 | ≤ 383.70 | | 159.20 | 182.35 | met |
| 1.27 | 0.331 | ≤ 381.77 | | 156.24 | 179.27 | met |
| 1.28 | 0.328 | ≤ 379.82 | | 153.31 | 176.20 | met |
| 1.29 | 0.326 | ≤ 377.87 | | 150.40 | 173.16 | met |
| 1.30 | 0.323 | ≤ 375.91 | | 147.51 | 170.13 | missed at fs |
| 1.37 | 0.307 | ≤ 361.93 | | 127.86 | 149.60 | missed at fs |
| 1.40 | 0.300 | ≤ 355.81 | ≤ 362.84 | 119.76 | 141.14 | missed at fs |
| 1.70 | 0.247 | ≤ 288.88 | | 48.96 | | missed at fs |
| 1.80 | 0.233 | ≤ 263.67 | | 29.00 | 46.40 | missed at fs |
| 1.81 | 0.232 | ≤ 261.06 | | 27.10 | 44.41 | missed at fs |
| 1.85 | 0.227 | ≤ 250.40 | | 19.61 | 36.61 | missed at fs |
| 1.90 | 0.221 | ≤ 236.66 | | 10.59 | | missed at fs |
| 1.95 | 0.215 | ≤ 222.46 | | 1.91 | | missed at fs |
| 1.96 | 0.214 | ≤ 219.57 | | 0.21 | | missed at fs |
| 1.97 | 0.213 | ≤ 216.66 | | fails | | not measured at fs |
| 2.00 | 0.210 | ≤ 207.86 | | fails | | not measured at fs |
| 2.17 | 0.194 | ≤ 157.79 | ≤ 179.01 | fails | | not measured at fs |
| 2.18 | 0.193 | ≤ 154.98 | ≤ 176.21 | fails | | not measured at fs |
| 2.19 | 0.192 | ≤ 152.21 | ≤ 173.43 | fails | | not measured at fs |
| 2.20 | 0.191 | ≤ 149.48 | ≤ 170.67 | fails | | not measured at fs |
| 2.21 | 0.190 | ≤ 146.79 | ≤ 167.92 | fails | | not measured at fs |
| 2.22 | 0.189 | ≤ 144.14 | ≤ 165.19 | fails | | not measured at fs |
| 2.28 | 0.184 | ≤ 129.35 | ≤ 149.33 | fails | | not measured at fs |
| 2.40 | 0.175 | 104.35 | 121.96 | fails | | not measured at fs |

"fails" is a write that the old state survives. At fs the 0.9 V write gives 0.01 mV at 1.80 um and fails from 1.81 um, and the 1.2 V write fails from 1.97 um. On the extracted cell wsnm_nominal first fails at 1.30 um at fs (W/L 0.323, 3.7 times the committed length), where 1.29 um still meets it by 0.40 mV, and wsnm falls below 150 mV at 2.20 um at sf (W/L 0.191). Near the crossings (1.20 to 1.40 um at fs, 2.17 to 2.28 um at sf) the extracted cell reads 20.0 to 24.0 mV below the schematic, and 17.0 to 17.6 mV below at 1.80 to 1.85 um at fs and at 2.40 um at sf. At 0.70 um it reads 0.61 mV above at sf and 17.74 mV below at fs. The cause was not traced. tt, ss and ff were run at 0.35 and 0.70 um only.

With the fault as specified (PG 0.42/0.70) wsnm_nominal stays at 399.13 mV or more, 249 mV above its limit, so the fault is still not caught.

## Run s13: the weak write access fault in the square-law model, at the sizes of b2fa6bc

The method of run s8 at the sizes of run s11. The device constants are those of the hand bench's single-device run on the schematic at the committed sizes, from the project's root with `PATH=$PWD/bin:$PATH`:

    taskset -c 3,4,5 signoff sim signoff/ppn10t.toml hand write_trip --corner tt,sf,fs --schematic --samples 0 -j 3 --out OUT

| Device | sf k (uA/V2) | sf Vt (mV) | fs k (uA/V2) | fs Vt (mV) |
|---|---|---|---|---|
| PG, 0.42/0.35 | 155.3 | 367.0 | 173.6 | 525.1 |
| PD, 0.42/0.35 | 155.3 | 367.0 | 173.6 | 525.1 |
| PU, 0.42/0.35 | 57.1 | 400.4 | 53.9 | 99.0 |
| PX, 1.65/0.35 | 236.6 | 392.6 | 227.8 | 138.1 |

PG and PD are the same device at the same size, so they share their constants.

    tclsh habsize/hand.tcl weakest 1.2 0.15 1.0 0.05 155.3e-6,0.367 155.3e-6,0.367 57.1e-6,0.4004 236.6e-6,0.3926
    tclsh habsize/hand.tcl weakest 1.2 0.15 1.0 0.05 173.6e-6,0.5251 173.6e-6,0.5251 53.9e-6,0.099 227.8e-6,0.1381

| Corner | Model WSNM, PG 0.42/0.35 (mV) | Strength 0.5 (mV) | Strength at 150 mV | WSNM there / just below (mV) | Length by W/L (um) | W/L |
|---|---|---|---|---|---|---|
| sf | 478.68 | 399.74 | 0.26570 | 150.18 / 149.81 | 1.32 | 0.319 |
| fs | 501.94 | 232.30 | 0.42527 | 150.25 / 149.98 | 0.82 | 0.510 |

The figures at strengths 1 and 0.5 are from `tclsh habsize/hand.tcl wsnm 1.2 STRENGTH` with the same constants, none of them on the rail line. At 0.35 um the model gives 478.68 mV at sf and 501.94 mV at fs, against 491.93 and ≤ 551.48 mV of the schematic (run s11). The two `weakest` runs and the four `wsnm` runs took 5 min 56 s, one at a time on one core.

The same bench was then run on the copy of run s12, with lpg set in its size file, then `make netlists` and

    taskset -c 3,4,5 signoff sim signoff/ppn10t.toml hand --corner sf,fs --schematic --samples 0 -j 3 --out OUT/L

for each length L, about 3 s each. At fs from 1.75 um and at sf at 2.80 um the trip estimate finds no root and the bench fails after its device run, and there the constants were read from that run's log with `::habsize::hand::constants`. The model then took PG's own constants at each length with `tclsh habsize/hand.tcl wsnm 1.2 1 K,VT...`, three at a time, 20 to 60 s each.

| lpg (um) | W/L | sf PG k (uA/V2), Vt (mV) | sf model WSNM (mV) | fs PG k (uA/V2), Vt (mV) | fs model WSNM (mV) |
|---|---|---|---|---|---|
| 0.35 | 1.200 | 155.3, 367.0 | 478.68 | 173.6, 525.1 | 501.94 |
| 0.70 | 0.600 | 97.2, 382.5 | 431.37 | 99.1, 486.7 | ≤ 348.19 |
| 1.05 | 0.400 | 75.6, 398.8 | 372.86 | 74.1, 483.8 | 213.52 |
| 1.20 | 0.350 | 69.4, 404.7 | ≤ 338.40 | 67.2, 484.7 | 165.07 |
| 1.24 | 0.339 | | | 65.4, 484.6 | 152.17 |
| 1.25 | 0.336 | | | 65.0, 484.5 | 149.37 |
| 1.26 | 0.333 | | | 64.5, 484.5 | 145.68 |
| 1.40 | 0.300 | 60.9, 407.5 | ≤ 280.73 | 58.6, 483.6 | 102.08 |
| 1.75 | 0.240 | 48.9, 407.7 | 185.14 | 47.0, 480.4 | 14.06 |
| 1.80 | 0.233 | 47.5, 407.5 | 172.70 | 45.6, 480.0 | 3.00 |
| 1.88 | 0.223 | 45.4, 407.2 | 153.38 | | |
| 1.89 | 0.222 | 45.2, 407.2 | 151.47 | | |
| 1.90 | 0.221 | 44.9, 407.2 | 148.59 | | |
| 1.91 | 0.220 | 44.7, 407.1 | 146.76 | | |
| 2.10 | 0.200 | 40.4, 406.2 | 104.35 | 38.8, 477.3 | fails |
| 2.45 | 0.171 | 34.2, 404.5 | 36.87 | 32.9, 474.5 | fails |
| 2.80 | 0.150 | 29.6, 402.8 | fails | 28.5, 472.2 | fails |

"fails" is a model write that the old state survives. PG's constants at each length are those of run s8 where both ran the length, since PG's size is the same. With PG's own constants the model reaches 150 mV between 1.89 and 1.90 um at sf (W/L 0.22) and between 1.24 and 1.25 um at fs (W/L 0.34). Both model answers are shorter than the sweep's 2.28 and 1.37 um (run s11), by 17% at sf and 9% at fs, and by W/L the model puts them at 58% and 60% of the sweep's. tt was run by the bench but not by the model, and ss and ff by neither.
