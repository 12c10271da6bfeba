# Droop at sf runs

The droop bench (`build/benches/droop.spice`) on the extracted 16-cell column at sf, 27 and 85 °C, over the sign-off's samples 1 to 40. Row 15 is written '1' from 7 to 9.1 ns over a '0', and RWL15 rises at 11 ns. The row rbl_droop_sf judges every sample against 50 mV. Each run names what it ran.

## Run ds1: the row at the picked sizes

    signoff sim signoff/ppn10t.toml droop --corner sf --samples 40 --at temp=27,85

at the sizes of pick-2 (PD 1.26, PU 0.42, PX 0.84, PG 0.42 um wide, RA and RD 0.42/0.15 um), on the tree of commit `c213073` before its two test edits, 2026-12-26, 38 s on 8 cores.

| Temperature | droop (mV) | Worst sample | Over 50 mV | droop_0v9 (mV) |
|---|---|---|---|---|
| 27 °C | 23.61 to 361.87 | 8 | 20 of 40 | 15.21 to 116.36 |
| 85 °C | 26.61 to 187.71 | 8 | 16 of 40 | 17.33 to 67.69 |

## Run ds2: node XL15 around the read

The same command at 27 °C in a copy of the project whose droop deck also measured `v(xdut.xl15)` at 9.1 ns (WL15 low), at 11.01 ns (RWL15 high) and 10 ns after RWL15 crossed VDD/2, 2026-12-26. The droop figures came out as in run ds1.

| Figure | Range over 40 samples |
|---|---|
| XL15 at 9.1 ns | 444.6 to 527.4 mV |
| XL15 at 11.01 ns | 425.5 to 522.7 mV |
| XL15 at the end of the window | 348.1 to 441.0 mV |

XL15 at the read does not rank the samples. Sample 8 has it at 514.2 mV and droops 361.9 mV, and sample 7 has it at 521.2 mV and droops 27.3 mV. The tail is set by RD's own threshold, a 0.42/0.15 um nfet_01v8 whose subthreshold current at a gate near 0.5 V varies by an order of magnitude over the samples.

## Runs ds3 to ds11: sizes of PX, RD and PD

Each run is a clone of the same tree with `sizes/ppn10t.param` edited, then `make all` and

    signoff sim signoff/ppn10t.toml droop --corner sf --at temp=27,85

which draws, extracts and runs the 40 samples, 2026-12-26, about 40 s a run on 8 cores. PD went to 0.42 um in every run, because the width of each PX strip and each PD strip adds twice to the cell's width, and a wider PX fits within 25 um² only where PD gives up its width. PU, PG and RA are as in run ds1. The area is the bitcell's bounding box from `layout/area.py`.

| Run | PX W (um) | RD L (um) | Area (um²) | droop at 27 °C (mV) | Over 50 mV | droop at 85 °C (mV) | Mean at 27 °C (mV) |
|---|---|---|---|---|---|---|---|
| ds3 | 1.68 | 0.15 | 23.501 | 20.07 to 583.21 | 8 | 23.13 to 278.27 | 57.0 |
| ds4 | 1.26 | 0.50 | 22.565 | 24.89 to 52.45 | 2 | 27.06 to 39.77 | 34.3 |
| ds5 | 1.60 | 0.50 | 24.564 | 26.90 to 44.82 | 0 | 28.06 to 36.79 | 31.4 |
| ds6 | 1.68 | 0.35 | 24.353 | 26.75 to 65.48 | 5 | 28.02 to 45.29 | 40.0 |
| ds7 | 1.26 | 0.70 | 24.100 | 26.01 to 53.92 | 1 | 27.21 to 40.15 | 36.8 |
| ds8 | 1.05 | 1.00 | 24.957 | 35.98 to 59.78 | 6 | 33.62 to 43.90 | 43.6 |
| ds9 | 1.65 | 0.50 | 24.858 | 25.05 to 43.95 | 0 | 26.92 to 36.30 | 31.1 |
| ds10 | 1.50 | 0.60 | 24.791 | 25.72 to 53.57 | 1 | 27.32 to 40.38 | 33.4 |
| ds11 | 1.38 | 0.70 | 24.853 | 29.21 to 42.66 | 0 | 29.88 to 36.41 | 35.7 |

No sample was over 50 mV at 85 °C except in run ds3. droop_0v9 stayed within 13.99 to 31.73 mV in every run but ds3, which reached 199.70 mV.

A wider PX alone (ds3) lowers the mean but keeps RD's tail. A longer RD cuts the tail, since its mismatch shrinks with its area and its current at a gate near 0.5 V falls, but each 0.1 um of RD's length adds to the cell's height, and within 25 um² PX must then be narrower, so node X falls more slowly after the write. At 0.7 and 1.0 um (ds7, ds8) the mean rises again. Runs ds5, ds9 and ds11 meet the row at every sample. ds9 has the lowest mean at both temperatures and was chosen. Its worst sample, 43.95 mV, is 6 mV inside the limit, and the floor of about 25 mV is the charge that RM takes from RBL when RA turns on.

## Run ds12: sign-off at the committed sizes

`make signoff` at commit `b2fa6bc` (the sizes of run ds9), 2026-12-26, 8 min 47 s on 8 cores shared with other runs. DRC, LVS and extraction pass on the bitcell, the column and the array, and every binding row is met. The spec and faults checks stay open on their pending rows alone (the periphery's rows and the weak write access fault). The rows are tabled in `doc/ppn10t.md`, and the droop and read rows are:

| Row | Corner | Range over 40 samples | Worst sample | Over the limit |
|---|---|---|---|---|
| rbl_droop_sf | sf, 27 °C | 25.05 to 43.945 mV | 16 | 0 |
| rbl_droop_sf | sf, 85 °C | 26.924 to 36.304 mV | 16 | 0 |
| rbl_droop | ff, 85 °C | 26.278 to 29.757 mV | 38 | 0 |
| rbl_droop_0v9 (stretch) | ff, 85 °C | 19.294 to 25.277 mV | 38 | 0 |
| read_delay | five corners | 0.03111 to 0.15353 ns | fs 31 | 0 |
| read_delay_0v9 (stretch) | five corners | 0.10078 to 4.0894 ns | fs 31 | 3 at ss, 9 at fs |

The droop figures at sf equal those of run ds9, as the layout and the seeds are the same. Every read at 0.9 V falls within 5 ns, where two fs samples of run pk3 did not.

## Run ds13: 300 samples at the committed sizes

    taskset -c 6,7 signoff sim signoff/ppn10t.toml droop --corner sf --at temp=27,85 --samples 300 -j 2 --out build/studies/droop_sf_300

at commit `15377fd` (the sizes and layout of run ds12), 2026-12-26, 18 min 45 s on 2 cores. Samples 1 to 300, of which 1 to 40 are the row's own.

| Temperature | droop (mV) | Mean (mV) | Sigma (mV) | Over 45 mV | Over 50 mV |
|---|---|---|---|---|---|
| 27 °C | 24.07 to 47.85 (sample 257) | 31.10 | 4.15 | 2 | 0 |
| 85 °C | 25.82 to 38.28 | 30.50 | 2.04 | 0 | 0 |

The tail at 27 °C is longer than a normal spread would give, 4.0 sigma above the mean in 300 samples, since RD's current grows exponentially with its threshold shift. The row's limit is 4.5 sigma above the mean at 27 °C. droop_0v9 stayed within 12.73 to 26.73 mV.

## Runs ds14 to ds17: the read at 0.9 V against the droop

With RD at 0.42/0.50 um the slowest read of '0' at 0.9 V on the extracted 8x8 array at tt takes 1.217 ns, past the 1.175 ns that the pattern bench's cycle leaves, and the stretch row pattern_0v9 misses at tt as it already did at ss and fs (run pt16 of `runs/pattern.md`). Each run below is a clone at commit `c6ecd36` with the read stack's sizes edited, then `make all`, the pattern bench at tt and the droop bench at sf over samples 1 to 40, 2026-12-26, on 8 cores:

    signoff sim signoff/ppn10t.toml pattern --corner tt --out build/p
    signoff sim signoff/ppn10t.toml droop --corner sf --at temp=27,85 --out build/d

and for ds16 and ds17 also the same droop command with `--samples 300 -j 8 --out build/d300`, 4 min 14 s and 4 min 11 s.

| Run | RA W/L (um) | RD W/L (um) | Area (um²) | errors_0v9 at tt | droop at 27 °C, 40 samples (mV) | droop at 85 °C, 40 samples (mV) | droop at 27 °C, 300 samples (mV) | Over 50 mV of 300 |
|---|---|---|---|---|---|---|---|---|
| ds12, ds13 | 0.42/0.15 | 0.42/0.50 | 24.858 | 64 | 25.05 to 43.95 | 26.92 to 36.30 | 24.07 to 47.85 | 0 |
| ds14 | 0.47/0.15 | 0.42/0.50 | 25.005 | 64 | 25.85 to 43.71 | 27.70 to 36.69 | | |
| ds15 | 0.52/0.15 | 0.42/0.50 | 25.152 | 64 | 26.44 to 43.46 | 28.36 to 36.98 | | |
| ds16 | 0.42/0.15 | 0.46/0.50 | 24.975 | 0 | 27.00 to 45.97 | 28.79 to 38.18 | 25.89 to 49.32 | 0 |
| ds17 | 0.42/0.15 | 0.42/0.45 | 24.604 | 0 | 25.27 to 43.89 | 27.21 to 36.41 | 22.58 to 54.62 | 2 |

A wider RA does not speed the read, and it makes the cell too large. A wider or shorter RD meets pattern_0v9 at tt, but the first leaves 0.7 mV of rbl_droop_sf's limit over 300 samples and the second misses it twice, against 2.1 mV at the committed sizes. The binding row keeps RD at 0.42/0.50 um, and pattern_0v9, a stretch row, misses at tt.
