# Run-time budget

Measured seconds, kept beside the architecture's budget table. Each figure names its run.

## Measured

Run `b1`: `make clean`, `make netlists`, `make layout`, `make test`, then `taskset -c 0,1 signoff run signoff/ppn10t.toml`, on 2 of the machine's 8 cores. Build and test seconds are wall time from `time`; DRC, LVS and extraction seconds are `checks.*.seconds` of `build/signoff/ppn10t/report.json`.

| Part | Cell | Processes | Seconds |
|---|---|---|---|
| netlist (xschem) | ppn10t | 1 | 0.07 |
| layout (Magic) | ppn10t | 1 | 0.39 |
| project tests | | 3 | 0.26 |
| DRC | ppn10t | 1 | 4.1 |
| LVS | ppn10t | 1 | 0.6 |
| extraction | ppn10t | 1 | 0.6 |
| **total** | | | **6.0** |

Run `b2`: `.ci/run` on a clean clone with an empty HOME, under `taskset -c 0,1` on 2 of the machine's 8 cores, 2026-12-24, with the snm bench in sign-off. Seconds are `checks.*.seconds` of `report.json`, and core-seconds are those times twice over, since both cores were busy.

| Part | Processes | Seconds | Core-seconds |
|---|---|---|---|
| spec: snm at 5 corners × 40 samples, and wsnm_nominal at 5 corners | 205 | 387.9 | 776 |
| faults: larger_lobe (make test) and weak_write_access (make netlists layout, then its 5 nominal runs) | 7 | 21.1 | 42 |
| DRC, LVS, extraction, lock | 4 | 4.3 | 9 |
| **whole `.ci/run`**, apt-get and the project tests included | | **412.5** | |

Timed alone after run b2, on its run folders at tt and ss, one snm deck took 1.2 to 1.4 s in ngspice, of which 0.3 s is the model load (the deck with its sweeps replaced by one op), and the post script took 0.4 s. The rest of the 3.8 core-seconds that each run cost in b2 is spent outside ngspice and the post script. The rows that share a run (hsnm, rsnm, wsnm, retention_0v6 and the 0.9 V figures) cost one process together.

Run `b6`: `.ci/run` as in b2, 2026-12-25, at commit `6bc8e31`, with the write_trip rows in sign-off and the simulation tests in `tests/sim`.

| Part | Processes | Seconds | Core-seconds |
|---|---|---|---|
| spec: snm at 5 corners × 40 samples, wsnm_nominal and write_trip at 5 corners | 210 | 428.1 | 856 |
| faults: larger_lobe (unit tests only) and weak_write_access | 7 | 23.8 | 48 |
| DRC, LVS, extraction, lock | 4 | 5.8 | 12 |
| **whole `.ci/run`**, apt-get and both test folders included | | **587** | |

The run before it (b5, commit `c724ae8`) took 1278 s, of which faults took 425.5 s because larger_lobe ran `make test` with the 60 snm_open and hand runs of the simulation tests; those tests now sit in `tests/sim`, outside the fault's command. Its spec took 645.3 s for five runs fewer than b6; the cause of that difference was not looked into.

Run b7 (commit `ed9859b`, the present write definition with its rail mark and the supply check of the snm bench) took 591 s for the whole `.ci/run` on a clean clone with an empty HOME on 2 cores, with spec at 440 s and faults at 20 s. The new unit tests and `tests/sim/snm_supply.test` add a few seconds; the write definition adds no process.

Run b8 (commit `be016bc`, `habsize first` and the sizes it wrote, with `tests/sim/first.test` in the simulation tests) took 551 s for the whole `.ci/run` on a clean clone with an empty HOME on 2 cores, with spec at 408 s and faults at 23 s. The hand-against-simulation test adds three device runs and, at that commit, two `signoff sim` calls on the extracted cell (levels and read_cell); alone on 4 cores it takes 21 s with the snm call added since (run f2 of `runs/first.md`).

Run b9 (commit `d7a236a`, `habsize sweep` and `habsize mc` with their tests, and `tests/sim/models.test` and `tests/sim/sweep.test` in the simulation tests) took 599 s for the whole `.ci/run` on a clean clone with an empty HOME on 2 cores, with spec at 393 s and faults at 20 s. The new simulation tests add 20 runs of a small inverter deck (10 of them load the kit's whole library, 4.5 s each), one sweep point and one `signoff sim` of the write_trip bench. `make mc-full` is not part of CI; it took 27 min 22 s on 8 cores (run mc-2 of `runs/mc.md`).

Run b10 (commit `72c9a86`, 2026-12-25) timed the column's two benches alone, each `signoff sim signoff/ppn10t.toml BENCH -j 2` under `taskset -c 0,1` with the rows' own corners and samples, on the extracted column.

| Part | Processes | Seconds | Core-seconds | Per process |
|---|---|---|---|---|
| read: read_delay at 5 corners × 40 samples and read_delay_nominal at 5 corners, two supplies in each run | 205 | 305.6 | 611 | 3.0 |
| droop: rbl_droop at ff, 85 °C × 40 samples, two supplies and the ac capacitance in each run | 40 | 71.1 | 142 | 3.6 |

Run b11 (commit `a48a06f`, the column with its read and droop rows, the open_rbl_contact entries, and `tests/sim/bench_states.test` and `tests/sim/droop.test` in the simulation tests) took 1010 s for the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, with spec at 748 s (393 s in b9, so the column's rows added 355 s, in line with the 377 s of b10) and faults at 43 s. Run b12 (commit `776f9ed`, the read and droop benches with three write phases, `tests/column_table.test`, one levels run more in `tests/sim/droop.test` and two more bench-state cases) took 1153 s for the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, with spec at 872 s and faults at 38 s. The third write phase lengthens each read and droop transient by 3 ns, and spec grew by 124 s on 2 cores against b11, though only by 9 s on 8 cores (runs c1 and c5 of `runs/column.md`); the b10 seconds per bench above are of the two-phase benches. The budget's 60 minutes on 2 cores leaves about 2,450 s for the leak, pattern and 6T benches, against about 3,000 core-seconds, 1,500 s on 2 cores, that the architecture's table gives them (leak about 140 of the 370 for droop and leak, pattern 1,000, 6T 1,900).

Run b13 (commit `2def9af`, the 8x8 array with its drawn checks, the pattern row at the five corners, the spacing_cut entry and `tests/sim/pattern.test`) timed the pattern bench alone, `signoff sim signoff/ppn10t.toml pattern -j 2` under `taskset -c 0,1` on the extracted array at the row's five corners, two supplies in each run: 109.6 s, of which 179.7 s of user time over both cores, about 36 core-seconds a run. The whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1` then took 1234 s (20 min 34 s), with spec at 892 s, faults at 44 s and drc, lvs and pex at 20 s for the three cells, and ended SIGNOFF OPEN. That is within the 60 minutes on 2 cores, so `ci:two_core_time` left `signoff/pending`. The leak and 6T benches and the 16x16 release are still to come, and the architecture's table gives them about 2,000 core-seconds beside the release's own.

Run b14 (commit `c1e5fba`, `habsize sheet` with its unit tests, the project rows wsnm_at_rail and wsnm_0v9_at_rail and `make sheet` after the sign-off in `.ci/run`) took 1302 s (21 min 42 s) for the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, with spec at 888 s and faults at 49 s, and ended SIGNOFF OPEN. The two rows take their figures from the snm runs that the wsnm rows already make, 205 run folders as before, and the sheet itself takes 1.4 s on 2 cores.

Run b15 (commit `e7bdc32`, the leak bench with its hold_leakage row at five corners and five temperatures, the node_x_read1 row at five corners, and `tests/sim/leak.test`, `tests/sim/node_x_deck.test` and four more bench-state cases in the simulation tests) took 1270 s (21 min 10 s) for the whole `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, with spec at 889 s and faults at 48 s, and ended SIGNOFF OPEN. The leak bench alone, `signoff sim signoff/ppn10t.toml leak --at temp=25,50,75,100,125 --samples 0 -j 2` on 2 cores, took 72.0 s for its 25 runs, 141.8 core-seconds or 5.7 a run (run lk1 of `runs/leak.md`), against the 140 core-seconds that the architecture's table leaves it. The spec time matches b14's 888 s although the two benches add 30 runs; the cause of that was not looked into.

An extraction with `parasitics = "rc"` would make each read run about ten times longer (31.9 s against 3.0 s on one core, run c4 of `runs/column.md`).

One snm deck, timed alone on one core after b6 on its tt_sample_1 folder, takes 3.7 to 4.3 s in ngspice under signoff's `.spiceinit` and 1.35 to 1.40 s with the same file less `set ngbehavior=hsa`. The hsa mode is signoff's setting for the kit and stays; it is the larger part of the 4.1 core-seconds that each spec run cost in b6, which is still inside the 5 core-seconds a run of the snm line below.

## Budget (architecture)

| Part | Processes | Core-seconds | Measured |
|---|---|---|---|
| PPN10T snm, 5 corners × 40 samples, three supplies in each run | 200 | 1,000 | 776 with wsnm_nominal (b2); 856 with write_trip as well (b6) |
| PPN10T read, 5 corners × 40 samples, two supplies in each run | 200 | 1,200 | 611 with read_delay_nominal (b10) |
| PPN10T droop (40) and leak (25) | 65 | 370 | 142 for droop (b10); leak not built |
| PPN10T pattern, 5 corners, two supplies in each run | 5 | 1,000 | 180 (b13) |
| nominal rows (wsnm_nominal, read_delay_nominal) | 10 | 60 | wsnm_nominal in the snm line (b2), read_delay_nominal in the read line (b10) |
| faults, aimed at the nominal rows, plus lvs, drc and the routine's test | about 15 | 200 | 42 for larger_lobe and weak_write_access (b2); 48 (b6) |
| 6T snm and read, 5 corners × 40 samples, and leak | 425 | 1,900 | not built |
| builds, DRC, LVS and extraction of five cells, project tests | | 700 | 6.0 for ppn10t alone (b1) |
