# habsize mc against signoff sim

The plan has `habsize mc` judge mismatch at several times the sign-off's throughput, because loading the kit's whole library took about 3.2 s of each run. On this machine it does not. The kit's own `.lib` of `sky130.lib.spice` takes 4.46 s to load, but signoff writes the section out as includes, which load in 0.22 s, and the trimmed file of the cache loads in 0.09 s (run v4). Nearly all of an snm run is its fifteen dc sweeps. Under `ngbehavior=hsa`, which signoff sets for the kit, ngspice takes more than five times the Newton iterations at each sweep point: one hold sweep of the snm deck in 0.1 mV steps took 133,503 iterations for its 12,001 points, against 24,026 without the mode, and 2.20 s against 0.41 s (run v4). habsize keeps the mode, because without it the same seed gives another sample: the Vt of the ten devices of seed 1 at tt differ by up to 140 mV (run v2, last table), and at ss seed 11 hsnm moved from 492.43 to 492.69 mV. So both commands spend the same time in ngspice, and `habsize mc` gains only signoff's own overhead per run.

## Runs v2 and v3

`sh runs/mc_speed.sh tt 2` at commit `6e10f5b`, 2026-12-25, twice in a row on 2 of the machine's 8 cores (`taskset -c 0,1` for both commands, `-j 2` for habsize), with nothing else running. Each runs the snm bench at tt on the extracted cell for the seeds 1 to 40, signoff with its nominal run as the 41st. Core-seconds a sample are the wall time times the two cores over the runs.

| Run | Command | Runs | Seconds | Core-seconds a sample |
|---|---|---|---|---|
| v2 | signoff sim snm --corner tt | 41 | 90.3 | 4.40 |
| v2 | habsize mc -benches snm -corners tt | 40 | 94.1 | 4.70 |
| v3 | signoff sim snm --corner tt | 41 | 91.7 | 4.47 |
| v3 | habsize mc -benches snm -corners tt | 40 | 73.3 | 3.67 |

An earlier reading, run v1 at commit `6812c7c` with the same script, gave 73.1 s and 3.57 core-seconds a sample for signoff and 62.2 s and 3.11 for habsize, while other work ran on the other cores. habsize took 0.82 to 1.07 times signoff's core-seconds a sample, and its own readings spread from 3.11 to 4.70, so the difference between the commands is within the spread of the readings. The expected gain of several times is not there, for the reason above.

Both give the same figures at one sample, in v2 and in v3:

| Figure | signoff sample 1 | habsize seed 1 |
|---|---|---|
| hsnm | 471.03 | 471.03 |
| rsnm | 471.03 | 471.03 |
| wsnm | 528.15 | 528.15 |
| wsnm_at_rail | 0 | 0 |
| hsnm_0v9 | 343.10 | 343.10 |
| rsnm_0v9 | 343.10 | 343.10 |
| wsnm_0v9 | 443.36 | 443.36 |
| wsnm_0v9_at_rail | 1 | 1 |
| hsnm_0v6 | 171.10 | 171.10 |

The script fails if any figure differs. Its last table, the Vt of each device of habsize's seed 1 at tt after an operating point, with and without the HSPICE mode, the same in v2 and v3:

| Device | Vt with ngbehavior=hsa (V) | Vt without (V) |
|---|---|---|
| x0 | 0.424709 | 0.42052 |
| x1 | 0.218708 | 0.213811 |
| x2 | 0.518531 | 0.547299 |
| x3 | 0.644119 | 0.630351 |
| x4 | 0.812462 | 0.76692 |
| x5 | 0.873186 | 0.732007 |
| x6 | 0.340041 | 0.419597 |
| x7 | 0.519818 | 0.520004 |
| x8 | 0.257132 | 0.210001 |
| x9 | 0.655849 | 0.63602 |

## Run v4

Single ngspice runs on one core, outside the script, 2026-12-25, on the habsize run folder of tt seed 1 and, for the iteration counts, on ss seed 11. The load times are an LVT inverter deck with the kit's `.lib "sky130.lib.spice" tt_mm`, with the same deck reading the cache file, and signoff's run deck of the snm bench with its analyses replaced by one `op`, each under signoff's start-up file. The iteration counts are ngspice's `rusage all` after `dc vq 0 1.2 1e-4` in hold, with Q forced through 1 mOhm, under `ngbehavior=hsa` and under `ngbehavior=ps`. The same deck with `ps` wrote other curves, since its samples differ. At ss seed 11, hsnm was 492.43 mV in signoff's run and 492.69 mV in a habsize run without the mode, whose 0.9 V hold curve also failed the SNM routine's monotonic check.
