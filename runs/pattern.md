# Pattern runs

The pattern bench (`xschem/pattern_tb.sch`, typed out by `xschem/pattern_tb.tcl`) on the 8x8 array `ppn10t_array8x8`. Each run names what it ran. Runs pt1 to pt10 were made on 2026-12-25 on an 8-core machine with at most three runs at once, on uncommitted files on top of commit `53124e0`, and runs pt11 to pt19 as pt11 says.

The times come from `runs/pattern_timing.tcl`, which replaces the control section of the built deck with measures and prints the tables below. tread is the slowest of the 64 reads of '0', from RWL crossing VDD/2 to RBL crossing VDD/2. twrite is the slowest of the 64 writes of the inverse pattern, each of which flips its cell, from WL crossing VDD/2 to Q crossing VDD/2. A read or write is late when its crossing comes after the sampling time, and late ones are left out of tread and twrite. Seconds are the wall time of one `signoff sim` at one corner.

## Run pt1: time step on the schematic, 2 ns cycle

`tclsh runs/pattern_timing.tcl -schematic -tran "tran 10p 34n 0 LIMIT" -out build/pattern_explore/step_LIMIT` for step limits of 5, 20, 50, 100 and 200 ps, with `set cycle 2` in `xschem/pattern_tb.tcl`. The access phase then leaves 0.925 ns from WL and RWL crossing VDD/2 to the sample.

| Step limit | Largest change of tread against 5 ps | Of twrite | Of RBL at the sample | Late reads and writes | Seconds a corner |
|---|---|---|---|---|---|
| 5 ps | | | | | 117.0 to 133.4 |
| 20 ps | 3 ps | 3 ps | 1.0 mV | as at 5 ps | 48.5 to 56.3 |
| 50 ps | 4 ps | 6 ps | 1.8 mV | as at 5 ps | 28.3 to 38.6 |
| 100 ps | 4 ps | 7 ps | 1.3 mV | as at 5 ps | 27.6 to 31.1 |
| 200 ps | 5 ps | 16 ps | 1.2 mV | as at 5 ps | 21.6 to 27.6 |

The figures at 5 ps:

| Corner | tread (ns) | twrite (ns) | tread at 0.9 V (ns) | twrite at 0.9 V (ns) | Late at 0.9 V |
|---|---|---|---|---|---|
| tt | 0.092 | 0.364 | 0.386 | 0.686 | none |
| ss | 0.144 | 0.472 | 0.925 | 0.344 | 60 reads, 32 writes |
| ff | 0.065 | 0.288 | 0.195 | 0.505 | none |
| sf | 0.059 | 0.325 | 0.149 | 0.632 | none |
| fs | 0.160 | 0.420 | all late | 0.874 | 64 reads |

## Run pt2: extracted array, 2 ns cycle

`tclsh runs/pattern_timing.tcl -tran "tran 10p 34n 0 LIMIT" -out build/pattern_explore/ext_LIMIT` with limits of 100 and 20 ps, the same deck as pt1. Signoff extracted the array from `build/layout/ppn10t_array8x8.gds` in each run.

| Corner | tread, 100 / 20 ps (ns) | twrite, 100 / 20 ps (ns) | Late at 0.9 V | Seconds, 100 / 20 ps |
|---|---|---|---|---|
| tt | 0.196 / 0.195 | 0.433 / 0.430 | 40 reads | 46.9 / 69.4 |
| ss | 0.313 / 0.312 | 0.566 / 0.566 | 64 reads, 32 writes | 44.7 / 73.4 |
| ff | 0.138 / 0.136 | 0.341 / 0.335 | none | 45.1 / 72.7 |
| sf | 0.128 / 0.127 | 0.390 / 0.386 | none | 42.5 / 77.5 |
| fs | 0.338 / 0.337 | 0.496 / 0.495 | 64 reads, 32 writes | 39.8 / 78.8 |

The extracted array reads about twice as slowly as the schematic and writes 20% more slowly. The two step limits differ by at most 6 ps in any time at either supply.

## Run pt3: 10 ns cycle, the times at 0.9 V

`tclsh runs/pattern_timing.tcl -deck DECK -corners "ss fs tt" -out build/pattern_explore/long_ext`, and the same with `-schematic`, where DECK was built from `xschem/pattern_tb.tcl` with `set cycle 10` and a 100 ps step limit. The access phase leaves 4.925 ns, so nothing is late.

| Corner | Netlist | tread (ns) | twrite (ns) | tread at 0.9 V (ns) | twrite at 0.9 V (ns) | Seconds |
|---|---|---|---|---|---|---|
| ss | extracted | 0.309 | 0.566 | 2.127 | 1.207 | 86.3 |
| fs | extracted | 0.337 | 0.496 | 3.617 | 1.058 | 87.0 |
| tt | extracted | 0.195 | 0.433 | 0.839 | 0.837 | 91.3 |
| ss | schematic | 0.142 | 0.476 | 0.919 | 0.970 | 49.8 |
| fs | schematic | 0.159 | 0.420 | 1.589 | 0.868 | 41.2 |
| tt | schematic | 0.090 | 0.369 | 0.359 | 0.683 | 48.9 |

## Run pt4: extracted array, 2.5 ns cycle

`tclsh runs/pattern_timing.tcl -out build/pattern_explore/t25_ext` on the bench as it stands (2.5 ns cycle, 100 ps step limit). The access phase leaves 1.175 ns.

| Corner | tread (ns) | twrite (ns) | RBL of a '1' at the sample, lowest (mV) | tread at 0.9 V (ns) | twrite at 0.9 V (ns) | RBL of a '0' at the sample at 0.9 V, highest (mV) | Late at 0.9 V | Seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 0.195 | 0.433 | 1181.2 | 0.873 | 0.837 | 303.0 | none | 44.5 |
| ss | 0.310 | 0.566 | 1182.8 | all late | 0.410 | 721.3 | 64 reads, 32 writes | 45.6 |
| ff | 0.138 | 0.341 | 1181.7 | 0.451 | 0.607 | 14.3 | none | 43.2 |
| sf | 0.127 | 0.390 | 1166.6 | 0.349 | 0.776 | 1.0 | none | 41.9 |
| fs | 0.337 | 0.496 | 1180.0 | all late | 1.058 | 772.4 | 64 reads | 39.6 |

At 1.2 V the slowest write (0.566 ns at ss) takes 48% of the access phase and the slowest read (0.337 ns at fs) 29%. RBL of a read of '0' is at most 1.5 mV at the sample at 1.2 V.

## Run pt5: the bench on the schematic

`signoff sim signoff/ppn10t.toml pattern --corner C --schematic -j 1 --out build/pt/sch1/C` for the five corners, two at once.

| Corner | errors (bits) | errors_0v9 (bits) | Seconds |
|---|---|---|---|
| tt | 0 | 0 | 24.9 |
| ss | 0 | 0 | 23.9 |
| ff | 0 | 0 | 23.1 |
| sf | 0 | 0 | 23.8 |
| fs | 0 | 64 | 22.0 |

## Run pt6: the bench on the extracted array

`signoff sim signoff/ppn10t.toml pattern --corner C -j 1 --out build/pt/ext1/C` for the five corners, three at once. ngspice alone took 36.2 s of the 40.2 s at tt, run again in a copy of its folder.

| Corner | errors (bits) | errors_0v9 (bits) | Seconds |
|---|---|---|---|
| tt | 0 | 0 | 40.2 |
| ss | 0 | 64 | 38.1 |
| ff | 0 | 0 | 38.6 |
| sf | 0 | 0 | 40.5 |
| fs | 0 | 64 | 38.3 |

At 0.9 V every read of '0' at ss and fs is sensed as '1', because RBL is still above VDD/2 at the sample (pt4). `doc/pattern_cycle.svg` was drawn from the tt run with `tclsh doc/pattern_cycle.tcl build/pt/ext1/tt/spec/pattern/tt/pattern_cycle.txt`.

## Run pt7: the bench with a 20 ps step limit

The deck of pt6 with its step limit set to 20 ps, run through a configuration in `build/pattern_explore/tmax20` that holds the five corners and the two cells of `signoff/ppn10t.toml`, three corners at once, extracted.

| Corner | errors (bits) | errors_0v9 (bits) | Seconds |
|---|---|---|---|
| tt | 0 | 0 | 86.3 |
| ss | 0 | 64 | 85.1 |
| ff | 0 | 0 | 81.2 |
| sf | 0 | 0 | 83.4 |
| fs | 0 | 64 | 81.7 |

The figures are those of pt6 at every corner and both supplies, at a little over twice the cost.

## Run pt8: the comparators and the time step

The deck of pt5 at tt (`run.sp` in its run folder) was run again by ngspice with that run's start-up file, once as it was and once without the eight comparators, each sample then taken from RBL itself. Both runs took 1063 time points at 1.2 V and 1009 at 0.9 V and gave errors 0 and errors_0v9 0, in 22.3 s and 21.6 s.

## Run pt9: the bench's tests

`tclsh tests/all.tcl -file tests/sim/pattern.test RESULTS`, the runner's mode for one file, with the bench as it stands. The three cases pass in 91 s on one core.

| Case | Run | Log |
|---|---|---|
| pattern-built | `signoff/ppn10t.toml`, deck and array as built | errors=0, errors_0v9=0 |
| pattern-stuck-cell | cell (6,1) with Q tied to VSS | "row 6 column 1 read wrong in cycle 7" at 1.2 V and at 0.9 V, errors = 1 and errors_0v9 = 1 |
| pattern-cut-short | transient ending at 41.25 ns, at the end of the last cycle's precharge phase | the eight samples of cycle 16 fail, "errors = failed" and "8 of 128 bits not sampled at 1.2 V"; signoff reports that the measure level found nothing and prints no figure |

## Run pt10: the read time against a hand figure

`signoff sim signoff/ppn10t.toml levels --corner tt --samples 0` on the extracted cell, 2026-12-25, at commit `2def9af`: iread = 29.867 uA (RWL high, Q held at 0, RBL at VDD) and crbl = 0.83299 fF (one cell's RBL, RA off, 1 MHz). An array column's RBL carries ten read stacks, the eight rows and the two dummy rows, so C_RBL = 10 × 0.833 = 8.33 fF, and a read of '0' takes RBL from VDD to VDD/2 in

    tread = C_RBL (VDD / 2) / iread = 8.33 fF × 0.6 V / 29.867 uA = 0.167 ns

against 0.195 ns at tt in run pt4, 0.86 of it. The hand is faster for the reasons given for the column in `doc/sizing.md`: RWL couples a kick into RBL before the stack conducts, and RA reaches full drive only at the end of its edge. A factor of 2, or a read timed from the wrong edge of RWL, would stand far outside that. The write times of `runs/pattern_timing.tcl` have no such hand figure.

## Run pt11: extracted array, 2.5 ns cycle, at PD 0.42, PX 1.65 and RD 0.42/0.50 um

Runs pt11 to pt19 were made on 2026-12-26 at commit `b2fa6bc` with the bench as committed, on 3 of the machine's 8 cores (`taskset -c 0,1,2`) with at most three runs at once. The machine was shared with other runs, so the seconds are longer than those of pt1 to pt9. The RD of every read stack is now 0.50 um long instead of 0.15 um.

`tclsh runs/pattern_timing.tcl -out build/pattern_explore/t25_ext`, the method of run pt4, 120 s for the five corners.

| Corner | tread (ns) | twrite (ns) | RBL of a '1' at the sample, lowest (mV) | tread at 0.9 V (ns) | twrite at 0.9 V (ns) | RBL of a '0' at the sample at 0.9 V, highest (mV) | Late at 0.9 V | Seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 0.339 | 0.405 | 1174.0 | all late | 0.767 | 472.9 | 64 reads | 61.7 |
| ss | 0.492 | 0.518 | 1177.1 | all late | 1.061 | 691.8 | 64 reads | 57.4 |
| ff | 0.247 | 0.324 | 1173.6 | 0.749 | 0.576 | 222.6 | none | 62.4 |
| sf | 0.238 | 0.349 | 1177.5 | 0.659 | 0.664 | 136.7 | none | 62.5 |
| fs | 0.518 | 0.481 | 1169.1 | all late | 1.044 | 738.0 | 64 reads | 50.6 |

At 1.2 V the slowest read (0.518 ns at fs) and the slowest write (0.518 ns at ss) each take 44% of the 1.175 ns access phase. The read is 1.5 times as slow as in run pt4 (0.337 ns at fs), and the write 8% faster (0.566 ns at ss). RBL of a read of '0' is at most 65.4 mV at the sample at 1.2 V (fs), against 1.5 mV in run pt4. At 0.9 V no write is late, and every read of '0' is late at tt, ss and fs.

## Run pt12: schematic, 2.5 ns cycle

`tclsh runs/pattern_timing.tcl -schematic -out build/pattern_explore/t25_sch`, 85 s for the five corners.

| Corner | tread (ns) | twrite (ns) | RBL of a '1' at the sample, lowest (mV) | tread at 0.9 V (ns) | twrite at 0.9 V (ns) | RBL of a '0' at the sample at 0.9 V, highest (mV) | Late at 0.9 V | Seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 0.133 | 0.329 | 1106.4 | 0.472 | 0.588 | 27.7 | none | 44.4 |
| ss | 0.196 | 0.409 | 1119.2 | 0.955 | 0.784 | 356.0 | none | 43.7 |
| ff | 0.094 | 0.265 | 1100.1 | 0.274 | 0.453 | 0.5 | none | 41.8 |
| sf | 0.087 | 0.262 | 1117.2 | 0.225 | 0.497 | 0.3 | none | 43.1 |
| fs | 0.212 | 0.391 | 1100.8 | all late | 0.814 | 488.7 | 64 reads | 39.4 |

The extracted array reads 2.4 to 2.7 times as slowly as the schematic at 1.2 V and writes 1.2 to 1.3 times as slowly.

## Run pt13: 10 ns cycle, the times at 0.9 V

`tclsh runs/pattern_timing.tcl -deck build/pattern_explore/pattern_10ns.spice -out build/pattern_explore/long_ext`, and the same with `-schematic` into `long_sch`, the method of run pt3 at all five corners. The deck was built from a copy of the tree whose `xschem/pattern_tb.tcl` has `set cycle 10`, with the 100 ps step limit. The access phase leaves 4.925 ns, and nothing is late. 221 s extracted and 111 s schematic for the five corners.

| Corner | Netlist | tread (ns) | twrite (ns) | tread at 0.9 V (ns) | twrite at 0.9 V (ns) | Seconds |
|---|---|---|---|---|---|---|
| tt | extracted | 0.338 | 0.405 | 1.217 | 0.768 | 112.2 |
| ss | extracted | 0.491 | 0.520 | 2.319 | 1.067 | 110.9 |
| ff | extracted | 0.246 | 0.324 | 0.743 | 0.572 | 115.5 |
| sf | extracted | 0.237 | 0.350 | 0.619 | 0.670 | 109.8 |
| fs | extracted | 0.518 | 0.481 | 3.159 | 1.044 | 98.3 |
| tt | schematic | 0.133 | 0.329 | 0.467 | 0.589 | 49.8 |
| ss | schematic | 0.196 | 0.413 | 0.926 | 0.794 | 60.6 |
| ff | schematic | 0.094 | 0.265 | 0.273 | 0.453 | 57.5 |
| sf | schematic | 0.087 | 0.263 | 0.219 | 0.505 | 60.9 |
| fs | schematic | 0.212 | 0.392 | 1.288 | 0.814 | 48.8 |

At 0.9 V the slowest extracted read, 3.159 ns at fs, is 13% faster than in run pt3 (3.617 ns), while the one at tt, 1.217 ns, is 1.45 times as slow (0.839 ns) and now exceeds the 1.175 ns of the 2.5 ns cycle. The longer RD has a lower threshold than the short one (run lk3 of `runs/leak.md`), which helps most where the stack runs nearest its threshold.

## Run pt14: extracted array with a 20 ps step limit

`tclsh runs/pattern_timing.tcl -tran "tran 10p 42.5n 0 20p" -out build/pattern_explore/t25_ext_20p`, the 2.5 ns deck of run pt11 with the step limit of run pt2's second column, 208 s for the five corners.

| Corner | tread, 100 / 20 ps (ns) | twrite, 100 / 20 ps (ns) | Late at 0.9 V, 100 / 20 ps | Seconds, 100 / 20 ps |
|---|---|---|---|---|
| tt | 0.339 / 0.339 | 0.405 / 0.400 | 64 reads / 64 reads | 61.7 / 107.6 |
| ss | 0.492 / 0.493 | 0.518 / 0.513 | 64 reads / 64 reads | 57.4 / 111.3 |
| ff | 0.247 / 0.246 | 0.324 / 0.318 | none / none | 62.4 / 108.4 |
| sf | 0.238 / 0.237 | 0.349 / 0.343 | none / none | 62.5 / 100.4 |
| fs | 0.518 / 0.518 | 0.481 / 0.481 | 64 reads / 64 reads | 50.6 / 93.7 |

Over both supplies the two limits differ by at most 1 ps in a read, 6 ps in a write and 0.7 mV in RBL at the sample, and the late reads and writes are the same.

## Run pt15: the bench on the schematic

`signoff sim signoff/ppn10t.toml pattern --corner C --schematic -j 1 --out build/pt/sch/C` for the five corners, three at once, the method of run pt5.

| Corner | errors (bits) | errors_0v9 (bits) | Seconds |
|---|---|---|---|
| tt | 0 | 0 | 28.0 |
| ss | 0 | 0 | 26.4 |
| ff | 0 | 0 | 28.8 |
| sf | 0 | 0 | 28.9 |
| fs | 0 | 64 | 26.5 |

## Run pt16: the bench on the extracted array

`signoff sim signoff/ppn10t.toml pattern --corner C -j 1 --out build/pt/ext/C` for the five corners, three at once, the method of run pt6.

| Corner | errors (bits) | errors_0v9 (bits) | Seconds |
|---|---|---|---|
| tt | 0 | 64 | 45.3 |
| ss | 0 | 64 | 47.4 |
| ff | 0 | 0 | 42.2 |
| sf | 0 | 0 | 42.0 |
| fs | 0 | 64 | 40.7 |

The errors equal those of the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`) at every corner and both supplies. Every wrong bit, here and in pt15, is a read of '0' at 0.9 V sensed as '1', because RBL is still above VDD/2 at the sample (pt11). Against run pt6, tt now misses at 0.9 V as well, since its slowest read at 0.9 V takes 1.217 ns (pt13) of the 1.175 ns that the cycle leaves. At the start of the transient Q of cell (3,5) is at 0.636 V, the operating point near the metastable point. `doc/pattern_cycle.svg` was drawn from the tt run with `tclsh doc/pattern_cycle.tcl build/pt/ext/tt/spec/pattern/tt/pattern_cycle.txt`.

## Run pt17: the bench with a 20 ps step limit

The deck of pt16 with its step limit set to 20 ps, run through a configuration in `build/pattern_explore/tmax20` that holds the five corners and the two cells of `signoff/ppn10t.toml`, three corners at once, extracted, the method of run pt7.

| Corner | errors (bits) | errors_0v9 (bits) | Seconds |
|---|---|---|---|
| tt | 0 | 64 | 85.7 |
| ss | 0 | 64 | 94.3 |
| ff | 0 | 0 | 82.7 |
| sf | 0 | 0 | 87.8 |
| fs | 0 | 64 | 81.8 |

The figures are those of pt16 at every corner and both supplies, at about twice the cost.

## Run pt18: the bench's tests

`tclsh tests/sim/pattern.test` from the project's root after `make all`. The four tests pass (`pattern-built`, `pattern-stuck-cell`, `pattern-cut-short` and `pattern-comparator-threshold`) in 106 s wall time, run beside the leak and droop tests on the same three cores.

## Run pt19: the read time against a hand figure

`signoff sim signoff/ppn10t.toml levels --corner tt --samples 0 -j 1` on the extracted cell, the method of run pt10: iread = 17.301 uA (RWL high, Q held at 0, RBL at VDD) and crbl = 0.88605 fF (one cell's RBL, RA off, 1 MHz). With ten read stacks on an array column's RBL, C_RBL = 10 × 0.886 = 8.86 fF, and

    tread = C_RBL (VDD / 2) / iread = 8.86 fF × 0.6 V / 17.301 uA = 0.307 ns

against 0.339 ns at tt in run pt11, 0.91 of it (0.86 in run pt10). The stack's current is 42% lower than in run pt10 (29.867 uA) because RD is 0.50 um long instead of 0.15 um, and one cell's RBL capacitance is 6% higher.
