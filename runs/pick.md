# Pick runs

## Run pk1: the pick under rsnm_3s and 25 um²

On 8 cores, 2026-12-25, at the sizes of `habsize first` (run f1 of `runs/first.md`), three commands in turn:

    habsize sweep ppn10t -vary {wpd 0.42:1.26:0.21 lpu 0.35:0.65:0.15 lpd 0.35:0.45:0.10} -corners {tt ss ff sf fs} -j 6
    habsize mc ppn10t -runs 100 -seed 0 -extracted -j 4
    habsize pick ppn10t -goal rsnm_3s -max-area 25

The sweep (`runs/ppn10t/sweep-2.csv`, 30 points, 300 bench runs, 2 min 4 s) varies the devices that set the hold and read margins: the PD width and length, which move the switching point down, and the PU length, which weakens the pull-up. All 30 points were drawn, from 18.86 to 26.06 um². The PD length does not change the area, since PD lies beside the taller PG and PU stack. The Monte Carlo (`runs/ppn10t/mc-3.csv`, 100 samples a corner, extracted, 8 min 10 s) is of the starting sizes. The pick (`runs/ppn10t/pick-1.txt`) chose point 25:

| Point | wpd | lpd | lpu | Area (um²) | rsnm nominal, worst corner (mV) | rsnm_3s estimate (mV) |
|---|---|---|---|---|---|---|
| 1 (start) | 0.42 | 0.35 | 0.35 | 18.86 | 432.07 (fs) | 411.3 (fs) |
| 19 | 1.05 | 0.35 | 0.35 | 22.34 | 471.48 (fs) | 452.88 (fs) |
| 25 (picked) | 1.26 | 0.35 | 0.35 | 23.50 | 473.16 (ff) | 456.57 (sf) |
| 26 | 1.26 | 0.45 | 0.35 | 23.50 | 469.64 (ff) | 455.48 (ff) |
| 29 | 1.26 | 0.35 | 0.65 | 26.06 | 451.22 (sf) | over 25 um² |

At the starting sizes the worst corner is fs, where the slow NMOS and the fast PMOS put the switching point high. A wider PD lowers it, and by 1.26 um the worst corner has moved to sf and ff, where a wider PD lowers the margin again. So the best width lies between 1.05 and 1.26 um, near the edge of the grid but not past it. A longer PU does the same as a wider PD at less area, but it also weakens the '1' node at sf, and no point with lpu above 0.35 comes within 4 mV of point 25. Point 1's estimate follows the same rule, and mc-3 itself gave 404.60 mV at fs.

## Run pk2: the estimate against the extracted cell at the picked sizes

`habsize mc ppn10t -runs 40 -extracted -j 6` at the sizes of pk1 (`runs/ppn10t/mc-4.csv`, 2 min 9 s), the seeds that signoff uses, then `tclsh runs/pick_table.tcl ppn10t runs/ppn10t/sweep-2.csv runs/ppn10t/mc-3.csv 25 runs/ppn10t/mc-4.csv snm.rsnm snm.wsnm`. hsnm is the same as rsnm at every sample, because the read stack hangs off node XL and not off Q or QB.

| figure | corner | factor | estimate mean | estimate sigma | estimate mean-3σ | run mean | run sigma | run mean-3σ | sigma ratio | mean-3σ error |
|---|---|---|---|---|---|---|---|---|---|---|
| snm.rsnm | tt | 0.8819 | 491.75 | 4.93 | 476.96 | 486.98 | 4.86 | 472.38 | 1.013 | +4.58 |
| snm.rsnm | ss | 0.8819 | 508.23 | 5.07 | 493.01 | 502.64 | 5.24 | 486.93 | 0.969 | +6.09 |
| snm.rsnm | ff | 0.8819 | 473.16 | 4.80 | 458.77 | 469.07 | 4.71 | 454.94 | 1.019 | +3.83 |
| snm.rsnm | sf | 0.8819 | 475.04 | 6.16 | 456.57 | 469.12 | 6.11 | 450.78 | 1.007 | +5.78 |
| snm.rsnm | fs | 0.8819 | 477.28 | 6.11 | 458.94 | 472.80 | 4.48 | 459.37 | 1.366 | -0.43 |
| snm.wsnm | tt | 0.9129 | 508.58 | 10.54 | 476.96 | 510.37 | 7.82 | 486.91 | 1.348 | -9.96 |
| snm.wsnm | ss | 0.9129 | 513.10 | 10.85 | 480.55 | 514.67 | 8.51 | 489.14 | 1.275 | -8.59 |
| snm.wsnm | ff | 0.9129 | 500.92 | 10.23 | 470.24 | 503.36 | 7.30 | 481.48 | 1.402 | -11.23 |
| snm.wsnm | sf | 0.9129 | 477.27 | 10.61 | 445.44 | 479.74 | 8.46 | 454.37 | 1.255 | -8.93 |
| snm.wsnm | fs | 0.9129 | 519.00 | 11.88 | 483.37 | 517.76 | 8.50 | 492.25 | 1.397 | -8.88 |

Every sigma ratio lies within the script's bound of 1.5 either way, so a factor of 2 would have shown. The read margin's sigma is within 2% at four corners. At fs it is 37% high. The scaling follows the devices' areas only, not a change in how far each device's mismatch moves the figure, and fs is where the wider PD moved the nominal rsnm most (from 432 to 477 mV, against a rise of 8 to 22 mV at tt, ss and ff and a fall of 1 mV at sf). The write margin's sigma is 26 to 40% high, so in the write butterfly the wider PD removes more of the spread than an equal share would. Both err toward a smaller margin. The mean-3σ of rsnm reads 3.8 to 6.1 mV high at four corners, nearly all of it the mean: the estimate starts from the nominal figure on the schematic, and the extracted cell's mean lies 4 to 6 mV lower.

## Run pk3: sign-off at the picked sizes

`make netlists layout`, then `signoff run signoff/ppn10t.toml -v` on 8 cores, 2026-12-25, 3 min 12 s. DRC, LVS and extraction pass on the bitcell (23.501 um², 9.40 fF of wiring) and the column (482.64 um², 159.98 fF). Tables by `tclsh runs/snm_table.tcl` and `tclsh runs/column_table.tcl`. A write figure marked ≤ lies on the rail line and is an upper bound.

| Corner | hsnm | rsnm | wsnm | hsnm_0v9 | rsnm_0v9 | wsnm_0v9 | hsnm_0v6 |
|---|---|---|---|---|---|---|---|
| tt | 492.41 | 492.41 | 510.38 | 360.88 | 360.88 | ≤ 445.38 | 185.15 |
| ss | 508.61 | 508.61 | 514.38 | 381.77 | 381.77 | ≤ 437.04 | 221.24 |
| ff | 474.16 | 474.16 | 503.61 | 344.66 | 344.66 | ≤ 445.64 | 154.34 |
| sf | 475.56 | 475.56 | 479.30 | 377.93 | 377.93 | 397.20 | 249.24 |
| fs | 477.58 | 477.58 | ≤ 518.15 | 288.47 | 288.47 | ≤ 444.31 | 83.64 |

| Corner | hsnm mean-3σ | wsnm mean-3σ | hsnm_0v9 mean-3σ | wsnm_0v9 mean-3σ | hsnm_0v6 mean-3σ | samples with a wsnm | wsnm / wsnm_0v9 on the rail line | wsnm range |
|---|---|---|---|---|---|---|---|---|
| tt | 472.4 | 486.9 | 335.5 | 415.5 | 151.1 | 40 of 40 | 0 / 40 | 498.49 to 525.93 |
| ss | 486.9 | 489.1 | 354.1 | 404.0 | 185.5 | 40 of 40 | 0 / 40 | 501.46 to 532.47 |
| ff | 454.9 | 481.5 | 322.3 | 419.0 | 123.4 | 40 of 40 | 0 / 40 | 492.71 to 518.24 |
| sf | 450.8 | 454.4 | 348.4 | 368.2 | 217.1 | 40 of 40 | 0 / 0 | 467.15 to 496.85 |
| fs | 459.4 | 492.3 | 263.5 | 381.3 | 53.4 | 40 of 40 | 36 / 40 | 502.14 to 535.38 |

| Corner | tread nominal (ns) | tread, 40 samples (ns) | Over 1 ns | tread_0v9 nominal (ns) | tread_0v9, 40 samples (ns) | Over 1 ns at 0.9 V |
|---|---|---|---|---|---|---|
| tt | 0.0351 | 0.0266 to 0.0558 | 0 | 0.1881 | 0.0953 to 0.7742 | 0 |
| ss | 0.0545 | 0.0393 to 0.0945 | 0 | 0.4838 | 0.2001 to 3.1378 | 10 |
| ff | 0.0247 | 0.0194 to 0.0365 | 0 | 0.1006 | 0.0573 to 0.3147 | 0 |
| sf | 0.0234 | 0.0188 to 0.0336 | 0 | 0.0749 | 0.0476 to 0.1695 | 0 |
| fs | 0.0591 | 0.0408 to 0.1113 | 0 | 0.7917 | 0.2687 to 4.8458 | 21 (2 with no fall in 5 ns) |

| Corner | droop, 40 samples (mV) | Over 50 mV | droop_0v9, 40 samples (mV) | Over 50 mV at 0.9 V | crbl (fF) |
|---|---|---|---|---|---|
| ff, 85 °C | 23.28 to 30.34 | 0 | 14.14 to 24.62 | 0 | 14.612 to 14.612 |

Every binding row that the starting sizes met is still met (the table of `doc/ppn10t.md`). The mean-3σ of hsnm at each corner equals that of run pk2, which ran the same seeds through `habsize mc`. The read stack is unchanged, so read_delay and the droop move by less than 5%. The stretch row read_delay_0v9 stays unmet: fs samples 30 and 34 do not fall within 5 ns at 0.9 V.

## Run pk4: the weak write access fault at the picked sizes

The weak_write_access entry of run pk3, with `tests/faults/weak_write_access.patch` moved to the picked size file (PG 0.42/0.70). Figures from the post logs of `build/signoff/ppn10t/faults/weak_write_access/run`.

| Corner | wsnm, run pk3 | wsnm, PG 0.42/0.70 | wsnm_0v9, PG 0.42/0.70 |
|---|---|---|---|
| tt | 510.38 | 441.31 | ≤ 386.02 |
| ss | 514.38 | 460.39 | ≤ 398.27 |
| ff | 503.61 | 423.16 | ≤ 368.04 |
| sf | 479.30 | 446.64 | 378.97 |
| fs | ≤ 518.15 | ≤ 398.56 | ≤ 255.46 |

wsnm_nominal stays met by 249 mV with the fault, so it is not caught and stays in `signoff/pending` with these figures.

## Run pk5: the project tests at the picked sizes

`make test` on 8 cores, 2026-12-25, 1 min 36 s, at the sizes of run pk1. The unit tests gave 491 passed and one listed miss, as before. Of the simulation tests, `hand-against-bench`, a listed miss at the sizes of `habsize first`, now passes and was taken off `tests/sim/misses.txt`. The five wsnm comparisons of `tests/sim/snm_methods.test` stay listed misses with the figures below.

| Test | Figures at the picked sizes |
|---|---|
| first.test | VM 595.9 against 595 mV, V0 73.59 against 74.56 mV, V1 112.9 against 101 mV, Iread 32.39 against 29.87 uA, C_cell 0.864 against 0.833 fF, tread 28.33 against 39.28 ps (the table of `doc/sizing.md`) |
| hand.test | vtrip at tt, hand 347.3 mV against 373.6 mV of the write_trip bench, 7.0% low |
| droop.test | droop 27.43 mV on crbl 14.612 fF at ff, 85 °C, nominal; charge and leakage 24.06 mV (0.877 of the bench), leakage alone 0.083 mV |
| snm_methods.test | hsnm and rsnm within 0.80 mV at every corner; wsnm squares 493.00 to 518.82 (tt), 495.56 to 522.90 (ss), 486.99 to 511.44 (ff), 459.78 to 486.97 (sf) and 503.96 to 529.34 mV (fs, 6 of 11 on the rail line), with no noise up to 1.2 V bringing the old '1' back |

## Run pk6: the README's sequence on a fresh clone

A clone of the commit after run pk5 in `/tmp`, with an empty HOME but for `.xschem`, on 8 cores, 2026-12-25, 40 s in all:

    habsize first ppn10t -vdd 1.2
    habsize sweep ppn10t -vary {wpd 0.42:1.26:0.84} -j 8
    habsize mc ppn10t -runs 10 -seed 0 -extracted -j 8
    habsize pick ppn10t -goal rsnm_3s -max-area 25

`habsize first` wrote the sizes of run f1 again, the sweep wrote sweep-3 (PD 0.42 and 1.26 um), the Monte Carlo mc-5 (10 samples of the first sizes, extracted) and the pick chose PD 1.26 um, rsnm_3s 450.46 mV at 23.50 um², and wrote pick-2. Each command ended with status 0. None of these files was kept, since the sweep has two points and the Monte Carlo ten samples.

## Run pk7: the README's grid with a drc verdict at every point

On 8 cores, 2026-12-26, from the picked sizes (whose sizes outside the grid are those of run f1), as typed in the README:

    habsize sweep ppn10t -vary {wpd 0.42:1.26:0.21 lpu 0.35:0.65:0.15 lpd 0.35:0.45:0.10} -benches {snm write_trip}
    habsize pick ppn10t -goal rsnm_3s -max-area 25

| run | what | seconds |
|---|---|---|
| `runs/ppn10t/sweep-3.csv` | 300 bench runs and signoff's drc on 30 drawings | 166 |
| the same command at commit 1efbf2f, `-out` to a scratch folder | 300 bench runs, no drc | 126 and 141 |

Every figure and area of sweep-3 equals sweep-2's, at all 150 points and corners. 10 of the 30 points are clean. The 20 with lpu at 0.50 or 0.65 fail li.5, each with 1 KLayout and 4 Magic markers at the left input's poly contact (the table of `runs/ppn10t/sweep-3.md`). 18 of them lie under 25 um², as R24 found.

`runs/ppn10t/pick-2.txt` ranks the 10 clean points, with the sigma of mc-7 (500 extracted samples at the picked sizes). It chose point 25 again (wpd 1.26, lpd 0.35, lpu 0.35, 23.50 um²), rsnm_3s 460.89 mV at sf, and the next clean point, 19, scores 1.05 mV less. The committed sizes stand, and only the head of `sizes/ppn10t.param` changed. In pick-1, six of the ten best points were not clean (10, 16, 15, 9, 22 and 21, ranked 4 to 7, 9 and 10), and all of them ranked below point 25, so that choice did not rest on them.

Every bench of the cell (snm, leak, write_trip, node_x) is the sweep's default. On this grid that run stopped after 60 s at point 3 (wpd 0.42, lpu 0.50, lpd 0.35). At ss and 27 °C the leak bench's current of the stored '1' went from 1.770 to 1.749 pA over the last 10 us of the hold, a change of 1.2% against the 1% that `habsize/leak.tcl` allows. The pick judges no leak or node_x figure, so the README's grid names the two benches that run pk1 ran. The case is the listed miss `leak-settled-grid-point` of `tests/sim/leak.test`.
