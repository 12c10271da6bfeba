# Monte Carlo and sweep runs

Runs of `habsize mc` and `habsize sweep` whose tables are committed under `runs/ppn10t/`, and the studies of their decks. Each `.md` beside a table names the command that wrote it.

## Run mc-1: habsize mc against the sign-off

`habsize mc ppn10t -runs 40 -seed 0 -extracted` at commit `6812c7c`, 2026-12-25, on 8 cores, then `signoff sim signoff/ppn10t.toml snm` on the same commit. With seed 0, sample k runs at seed k+1, so both ran the seeds 1 to 40 on the cell as `signoff extract` gives it. The table below was printed by `tclsh runs/mc_table.tcl build/signoff/ppn10t.sim.snm/spec/values.csv runs/ppn10t/mc-1.csv` (the sign-off run folder was written with `--out`), which fails beyond 1 mV. Figures are mean-3σ in mV, signoff's as it computed them and habsize's from the committed table.

| row | corner | samples | signoff mean-3σ | habsize mean-3σ | difference |
|---|---|---|---|---|---|
| hsnm | tt | 40 | 453.9228 | 453.9228 | 0.0000 |
| hsnm | ss | 40 | 475.5140 | 475.5140 | 0.0000 |
| hsnm | ff | 40 | 429.6130 | 429.6130 | 0.0000 |
| hsnm | sf | 40 | 447.8938 | 447.8938 | 0.0000 |
| hsnm | fs | 40 | 403.9479 | 403.9479 | 0.0000 |
| rsnm | tt | 40 | 453.9228 | 453.9228 | 0.0000 |
| rsnm | ss | 40 | 475.5140 | 475.5140 | 0.0000 |
| rsnm | ff | 40 | 429.6130 | 429.6130 | 0.0000 |
| rsnm | sf | 40 | 447.8938 | 447.8938 | 0.0000 |
| rsnm | fs | 40 | 403.9479 | 403.9479 | 0.0000 |
| wsnm | tt | 40 | 514.7836 | 514.7836 | 0.0000 |
| wsnm | ss | 40 | 512.7125 | 512.7125 | 0.0000 |
| wsnm | ff | 40 | 511.1908 | 511.1908 | 0.0000 |
| wsnm | sf | 40 | 462.4625 | 462.4625 | 0.0000 |
| wsnm | fs | 40 | 541.8586 | 541.8586 | 0.0000 |
| hsnm_0v9 | tt | 40 | 310.5893 | 310.5893 | 0.0000 |
| hsnm_0v9 | ss | 40 | 333.9297 | 333.9297 | 0.0000 |
| hsnm_0v9 | ff | 40 | 294.0223 | 294.0223 | 0.0000 |
| hsnm_0v9 | sf | 40 | 347.3406 | 347.3406 | 0.0000 |
| hsnm_0v9 | fs | 40 | 210.3428 | 210.3428 | 0.0000 |
| rsnm_0v9 | tt | 40 | 310.5893 | 310.5893 | 0.0000 |
| rsnm_0v9 | ss | 40 | 333.9297 | 333.9297 | 0.0000 |
| rsnm_0v9 | ff | 40 | 294.0223 | 294.0223 | 0.0000 |
| rsnm_0v9 | sf | 40 | 347.3406 | 347.3406 | 0.0000 |
| rsnm_0v9 | fs | 40 | 210.3428 | 210.3428 | 0.0000 |
| wsnm_0v9 | tt | 40 | 427.4269 | 427.4269 | 0.0000 |
| wsnm_0v9 | ss | 40 | 416.8761 | 416.8761 | 0.0000 |
| wsnm_0v9 | ff | 40 | 429.8619 | 429.8619 | 0.0000 |
| wsnm_0v9 | sf | 40 | 365.9516 | 365.9516 | 0.0000 |
| wsnm_0v9 | fs | 40 | 421.2881 | 421.2881 | 0.0000 |
| retention_0v6 | tt | 40 | 131.7375 | 131.7375 | 0.0000 |
| retention_0v6 | ss | 40 | 163.9944 | 163.9944 | 0.0000 |
| retention_0v6 | ff | 40 | 106.2125 | 106.2125 | 0.0000 |
| retention_0v6 | sf | 40 | 220.6383 | 220.6383 | 0.0000 |
| retention_0v6 | fs | 40 | 21.3357 | 21.3357 | 0.0000 |

Largest difference 0.0000 mV, limit 1.0 mV, 0 over.

Every row agrees to the fourth decimal. The figures themselves are the same: all 1,800 of the committed table (nine snm figures of 200 samples) equal the lines of the post.log of signoff's run at the same corner and seed. The mc run took 119 s for 400 runs (snm and write_trip at 200 samples), and its worst corners are fs for hsnm and sf for wsnm, as in the sign-off.

## Run sweep-1: PG and PU widths

`habsize sweep ppn10t -vary {wpg 0.42:1.26:0.21 wpu 0.42:0.84:0.21} -corners {tt ss ff sf fs}` at commit `6812c7c`, 2026-12-25, on 8 cores, 45 s for 150 bench runs and 15 layouts. Nominal devices on the schematic netlist, the other sizes those of `sizes/ppn10t.param`. Each figure below is the least over the five corners, in mV, read from `runs/ppn10t/sweep-1.csv`.

| point | wpg | wpu | area (um²) | hsnm | wsnm | at | wsnm_0v9 | vtrip | at | wsnm on the rail line |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.42 | 0.42 | 18.7963 | 432.07 | 494.44 | sf | 401.97 | 334.7 | fs | 1 of 5 |
| 2 | 0.42 | 0.63 | 18.2188 | 414.95 | 491.35 | sf | 395.30 | 296.7 | fs | 1 of 5 |
| 3 | 0.42 | 0.84 | 18.9062 | 402.81 | 488.47 | sf | 291.35 | 271.7 | fs | 1 of 5 |
| 4 | 0.63 | 0.42 | 19.9512 | 432.07 | 507.44 | sf | 408.59 | 382.7 | fs | 1 of 5 |
| 5 | 0.63 | 0.63 | 19.3738 | 414.95 | 511.81 | sf | 410.77 | 353.7 | fs | 1 of 5 |
| 6 | 0.63 | 0.84 | 20.0613 | 402.81 | 514.96 | sf | 413.62 | 335.7 | fs | 1 of 5 |
| 7 | 0.84 | 0.42 | 21.1062 | 432.07 | 563.74 | sf | 424.01 | 407.7 | fs | 3 of 5 |
| 8 | 0.84 | 0.63 | 20.5287 | 414.95 | 521.87 | sf | 416.26 | 382.7 | fs | 2 of 5 |
| 9 | 0.84 | 0.84 | 21.2162 | 402.81 | 528.02 | sf | 420.85 | 367.7 | fs | 2 of 5 |
| 10 | 1.05 | 0.42 | 22.2613 | 432.07 | 570.38 | sf | 427.36 | 425.7 | fs | 5 of 5 |
| 11 | 1.05 | 0.63 | 21.6837 | 414.95 | 527.72 | sf | 428.86 | 403.7 | fs | 3 of 5 |
| 12 | 1.05 | 0.84 | 22.3712 | 402.81 | 535.71 | sf | 425.31 | 389.7 | fs | 2 of 5 |
| 13 | 1.26 | 0.42 | 23.4163 | 432.07 | 577.53 | sf | 431.16 | 443.7 | fs | 5 of 5 |
| 14 | 1.26 | 0.63 | 22.8387 | 414.95 | 578.34 | sf | 433.15 | 422.7 | fs | 5 of 5 |
| 15 | 1.26 | 0.84 | 23.5262 | 402.81 | 540.81 | sf | 436.30 | 409.7 | fs | 3 of 5 |

Every point meets the nominal margins at every corner by a wide step: the least hsnm is 402.81 mV (at fs, PU 0.84 um) and the least wsnm 488.47 mV (at sf), against 150 mV. hsnm and rsnm do not depend on PG, since a hold leaves it off, and fall as PU widens. A wider PG raises wsnm and the write trip, and moves the write butterfly onto the rail line at more corners. The least write trip is always at fs, where the slow NMOS writes against the fast PMOS. The area grows by 1.155 um² for each 0.21 um of PG, and PU 0.63 um draws narrower than both its neighbours (6.625 um wide against 6.835 and 6.875 um, all 2.750 um high). At 0.42 um the gaps between the strips widen, so that Q's drop down the gap stays clear of XL on li, and at 0.84 um the centre column widens to leave room for the n-well tap (Layout in `doc/ppn10t.md`). Every point is under the 25 um² of the area row, the largest at 23.526 um².

## Run mc-2: make mc-full

`make mc-full`, which runs `habsize mc ppn10t -runs 500 -seed 0 -extracted`, at commit `1c6b9e9`, 2026-12-25, on 8 cores: 5,000 runs (snm and write_trip at 500 samples of each corner) in 27 min 22 s of wall time and 11,459 core-seconds, 2.29 core-seconds a run. The project's tests ran beside it a few times, for a few minutes each, so the figures of time are a little high. The worst corners and their mean-3σ, in mV, against the first 40 samples of the same run, which are the seeds of mc-1 and of the sign-off:

| Figure | Worst corner | mean-3σ of 500 | mean-3σ of samples 0 to 39 | Least of 500 | Samples below mean-3σ |
|---|---|---|---|---|---|
| hsnm, rsnm | fs | 404.25 | 403.95 | 397.92 | 2 |
| wsnm | sf | 462.28 | 462.46 | 468.75 | 0 |
| hsnm_0v9, rsnm_0v9 | fs | 210.71 | 210.34 | 201.40 | 2 |
| wsnm_0v9 | sf | 365.90 | 365.95 | 370.33 | 0 |
| hsnm_0v6 | fs | 20.84 | 21.34 | 12.77 | 2 |

The first 40 samples give mc-1's figures to the last digit, so a sample is the same sample in any run. The 40-sample mean-3σ of the sign-off rows lies within 0.5 mV of the 500-sample one at every worst corner. A normal distribution puts 0.13% of the samples below mean-3σ, 0.7 of 500, and two fall below it for each hold figure at fs, so the lower tail of hsnm is a little longer than normal there. wsnm has no sample below mean-3σ at sf, where its lower tail is shorter. The write butterfly at 1.2 V is on the rail line in 499 of 500 samples at fs and in none at the other corners (the `wsnm_at_rail` means of `runs/ppn10t/mc-2.md`), so the fs figures there are upper bounds, as the design notes say of a marked figure.

## Study c1: a curve that rises inside the solver's tolerance (R25)

The review of R25, at commit `9ec6081`, found `habsize mc ppn10t -runs 40 -seed 11` stopping after 52 of its 800 runs on `tt_seed_110012/node_x`, and `habsize mc ppn10t -runs 3 -seed 11 -corners sf -benches node_x` on `sf_seed_110003/node_x`. In both the post script refused the output reading with QB forced (`node_x_output_qb.txt`), whose read voltage rose by more than the 0.1 mV then allowed. At commit `ef45a84`, 2026-12-25, on this machine, each of the two samples was run alone with `-sample -corners -benches node_x` and failed in the same way. Its kept run folder was then run again by `ngspice -b run.sp`, with one `option` line added after `set num_threads=1` or with both dc sweeps run from VDD down to 0.

| run | tt 110012, points 1 to 3 (V) | sf 110003, points 6 to 8 (V) | rise |
|---|---|---|---|
| ngspice defaults (reltol 1e-3) | 1.1969772, 1.1971164, 1.1971064 | 1.1551718, 1.1547523, 1.1555093 | 139 uV, 757 uV |
| sweeps from VDD down | 1.1969772, 1.1971164, 1.1971064 | not run | 139 uV |
| abstol 1e-15 | 1.1969772, 1.1971164, 1.1971064 | not run | 139 uV |
| bypass 0 | 1.1969772, 1.1971164, 1.1971064 | not run | 139 uV |
| vntol 1e-9 | 1.1971262, 1.1971164, 1.1971064 | not run | none |
| reltol 1e-4 | 1.1971262, 1.1971164, 1.1971064 | 1.1561831, 1.1558493, 1.1555093 | none |
| reltol 1e-5 | 1.1971262, 1.1971164, 1.1971064 | 1.1561994, 1.1558685, 1.1555318 | none |
| reltol 1e-7, vntol 1e-9 | 1.1971266, 1.1971168, 1.1971068 | 1.1561994, 1.1558685, 1.1555318 | none |

The rise is the solver's error and not the curve's shape. Each run that converges more tightly puts the bad points back on a curve that falls at every step. The error does not depend on the direction of the sweep, since the sweep from VDD down reads every point of the six curves within 0.4 nV of the sweep up. At the default tolerances each of the two refused curves also rises a second time, 109 uV at point 103 (tt) and 396 uV at point 51 (sf). The review that found the fault read the tt sample rising 0.12 mV, from 1.1972738 V. The same deck here gives 139 uV from 1.1969772 V, and both lie within the 1.2 mV that the default tolerances allow. The table below gives, over every point of the six curves of each sample, the largest distance from the run at reltol 1e-7 and vntol 1e-9, and the largest share of the bound at a point. The bound is reltol·|V| + vntol at that point, the limit of ngspice's convergence test.

| tolerances | tt 110012 | sf 110003 | most of the bound, tt | most of the bound, sf |
|---|---|---|---|---|
| defaults (reltol 1e-3, vntol 1e-6) | 463 uV | 1.12 mV | 0.92 | 0.97 |
| reltol 1e-5, vntol 1e-6 | 7.6 uV | 11.5 uV | 0.81 | 0.92 |

The curve decks now set reltol 1e-5 and vntol 1e-6. The curve check allows a rise of twice the bound, for one point low and the next high (`doc/ppn10t.md`). A node_x run took 7.9 s at reltol 1e-5 against 7.0 s at the defaults, and an snm run (ff, sample 12 of the sign-off, run alone with and without the option line) 2.24 s of CPU against 1.83 s. The curves of both samples are kept in `tests/fixtures/node_x/`.

`make signoff` on the decks of `ddcc8f9` wrote every post.log of the snm bench's 205 runs line for line as the sign-off of `723adef` at the default tolerances did. Its curves lie within 0.39 uV of the old ones over all 2.83 million points. The snm sweeps were already converged far inside reltol. node_x_read1 moved by 3e-8 mV.

## Run mc-5: the README's Monte Carlo

`habsize mc ppn10t -runs 40 -seed 11 -j 7` at commit `ddcc8f9`, 2026-12-25, on 8 cores: 200 runs of the snm bench, the default benches since R25, on the schematic netlist, in 143 s with no failed run. `-j 7` only sets how many runs go at once. Worst corners and their mean-3σ, in mV, from `runs/ppn10t/mc-5.md`:

| figure | worst corner | mean-3σ |
|---|---|---|
| hsnm, rsnm | sf | 455.55 |
| wsnm | sf | 454.95 |
| hsnm_0v9, rsnm_0v9 | fs | 267.41 |
| wsnm_0v9 | sf | 368.85 |
| hsnm_0v6 | fs | 59.08 |

## Run mc-6: node_x over 200 samples

`habsize mc ppn10t -runs 200 -seed 11 -benches node_x -j 7` at commit `ddcc8f9`, 2026-12-25, on 8 cores: 1,000 runs of the node_x bench on the schematic netlist in 1,808 s, with no failed run. A sign-off run and the project's tests ran beside it for most of that time. Its seeds include 110012 at tt and 110003 at sf, the two samples of study c1. Each of the 1,000 kept run folders was then read again by the post script of commit `f115df7`, which measures each rise from the lowest point before it, and all 1,000 printed the same lines as their post.log. Over the 6,000 curves the largest rise above an earlier point is 2.81 uV, 0.11 of the 25.9 uV that the check allows there (tt, seed 110064, output reading with QB forced, point 2). Hold margins of the three PX gate readings, mean-3σ in mV:

| reading | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| hsnm_vss | 477.35 | 492.62 | 459.24 | 455.35 | 463.76 |
| hsnm_input | 482.78 | 495.20 | 466.88 | 450.71 | 481.93 |
| hsnm_output | 333.13 | 310.84 | 351.54 | 277.42 | 389.47 |

## Run mc-7: the curve benches over 500 extracted samples

`habsize mc ppn10t -runs 500 -seed 0 -extracted -benches {snm node_x} -j 7` at commit `ddcc8f9`, 2026-12-26, on 8 cores: 5,000 runs (snm and node_x at 500 samples of each corner) on the cell as `signoff extract` gives it, in 6,360 s, with no failed run. A `.ci/run` shared the machine for 29 minutes of that time. The command is `make mc-full` with node_x named beside the default snm bench. All 5,000 kept run folders were read again by the post scripts of commit `f115df7`, and each printed the same lines as its post.log. The largest rise above an earlier point is 3.0 uV, 0.12 of what the check allows (tt, seed 338, node_x output reading with QB forced, point 2). No snm curve rises at any point.

The first 40 samples give the sign-off's mean-3σ of every snm row at every corner to the fourth decimal (`tclsh runs/mc_table.tcl` on the values.csv of `.ci/run` at `f115df7` and the rows of samples 0 to 39 of `runs/ppn10t/mc-7.csv`). node_x's hsnm_vss and snm's hsnm measure the same cell from two decks, and they agree within 0.01 mV in all 2,500 samples. Worst corners and mean-3σ of 500, in mV:

| figure | worst corner | mean-3σ |
|---|---|---|
| hsnm, rsnm | sf | 456.36 |
| wsnm | sf | 456.01 |
| hsnm_0v9, rsnm_0v9 | fs | 264.72 |
| wsnm_0v9 | sf | 369.28 |
| hsnm_0v6 | fs | 54.94 |
| node_x hsnm_input | sf | 450.19 |
| node_x hsnm_output | sf | 280.51 |
