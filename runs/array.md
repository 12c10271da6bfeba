# Array runs

The 8x8 array `ppn10t_array8x8` and its pattern bench. Each run names what it ran.

## Run a1: drawn checks of the array

`make layout`, then `signoff run signoff/ppn10t.toml --only drc,lvs,pex -v` on 8 cores, 2026-12-25, on the tree of commit `53124e0`, 6 s in all.

| Cell | DRC | LVS | Wiring C (fF) | Area (um²) |
|---|---|---|---|---|
| ppn10t | no violation | 10 devices, 10 ports | 9.404 | 23.501 |
| ppn10t_col16 | no violation | 180 devices, 37 ports | 159.98 | 482.64 |
| ppn10t_array8x8 | no violation | 1000 devices, 42 ports | 785.89 | 2434 |

The same run with `tests/faults/spacing_cut.patch` applied to a copy and `make layout` fails DRC in all three cells, on difftap.3 in KLayout's deck (1, 18 and 100 places) and on diff/tap.3 in Magic's rules.

## Run a2: sign-off with the pattern row

`signoff run signoff/ppn10t.toml -v` on 8 cores, 2026-12-25, on the tree of commit `53124e0` with the pattern bench of run pt6 of `runs/pattern.md`, before `ppn10t:spec:pattern` left `signoff/pending`; 4 min 2 s in all, spec 219 s and faults 22 s. DRC, LVS and extraction of the three cells pass as in run a1.

| Corner | errors (bits) | errors_0v9 (bits, stretch) |
|---|---|---|
| tt | 0 | 0 |
| ss | 0 | 64 |
| ff | 0 | 0 |
| sf | 0 | 0 |
| fs | 0 | 64 |

The pattern row is met at the five corners, and signoff asked for its pending row to be removed. pattern_0v9 misses at ss and fs, where every read of '0' is still above VDD/2 at the sample (run pt4). The spacing_cut entry is caught by drc on difftap.3 in the bitcell. Every other row and fault gave what it gave in run pk3 of `runs/pick.md`, and the release rows, whose cells and benches are not built, failed under their pending rows. The run's verdict was FAIL only because the pending row of the met pattern row was still listed.

## Run a3: drawn checks at PD 0.42, PX 1.65 and RD 0.42/0.50 um

`make all`, then `signoff run signoff/ppn10t.toml --only drc,lvs,pex -v -j 3 --out build/a3` on 3 of the machine's 8 cores, 2026-12-26, at commit `b2fa6bc`, 6.5 s in all. The outlines are the bounding boxes of the three GDS files, read with KLayout's Python module.

| Cell | DRC | LVS | Wiring C (fF) | Outline (um) | Area (um²) |
|---|---|---|---|---|---|
| ppn10t | no violation | 10 devices, 10 ports | 10.182 | 8.455 by 2.940 | 24.858 |
| ppn10t_col16 | no violation | 180 devices, 37 ports | 173.51 | 9.655 by 52.920 | 510.94 |
| ppn10t_array8x8 | no violation | 1000 devices, 42 ports | 863.08 | 87.59 by 29.40 | 2575.1 |

The 64 cells of the array take 64 × 24.858 = 1590.9 um². The same figures and verdicts are in the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`). The met3 word lines of each array row lie 2.04 and 1.38 um from the row's VDD edge in the GDS, 0.18 um further than at a cell height of 2.760 um, as the script places them below the cell's WL track.

The same check with `tests/faults/spacing_cut.patch` applied to a copy and `make layout` (`--only drc`, 5.3 s) fails DRC in all three cells, on difftap.3 in KLayout's deck (1, 18 and 100 places) and on diff/tap.3 in Magic's rules.
