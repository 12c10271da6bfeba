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

No bench runs yet, so no ngspice process is counted.

## Budget (architecture)

| Part | Processes | Core-seconds | Measured |
|---|---|---|---|
| PPN10T snm, 5 corners × 40 samples, three supplies in each run | 200 | 1,000 | not built |
| PPN10T read, 5 corners × 40 samples, two supplies in each run | 200 | 1,200 | not built |
| PPN10T droop (40) and leak (25) | 65 | 370 | not built |
| PPN10T pattern, 5 corners, two supplies in each run | 5 | 1,000 | not built |
| nominal rows (wsnm_nominal, read_delay_nominal) | 10 | 60 | not built |
| faults, aimed at the nominal rows, plus lvs, drc and the routine's test | about 15 | 200 | not built |
| 6T snm and read, 5 corners × 40 samples, and leak | 425 | 1,900 | not built |
| builds, DRC, LVS and extraction of five cells, project tests | | 700 | 6.0 for ppn10t alone (b1) |
