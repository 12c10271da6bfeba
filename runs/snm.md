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
