# Crossings study runs

The nominal benches at every crossing of the specification's ranges: five corners, 1.2 and 0.9 V, 27 and 85 °C, on the extracted cell and column. Each run names what it ran.

## Run cr1: five benches at twenty crossings

`make netlists layout benches` (nothing to rebuild), then

    PATH=$PWD/bin:$PATH taskset -c 0,1,2 signoff sim signoff/ppn10t.toml snm write_trip write_read read droop --corner tt,ss,ff,sf,fs --at temp=27,85 --samples 0 -j 3 --out build/studies/crossings

at commit `98c6ef3`, 2026-12-25 (17:14:12 to 17:14:57 UTC), with the picked sizes (PD 1.26, PU 0.42, PX 0.84, PG 0.42, RA and RD 0.42 um). The tree held uncommitted edits that add the leak bench to `Makefile` and `signoff/ppn10t.toml`, and none of the five benches, the sizes or the layouts read them. `--corner` names all five corners because rbl_droop sits at ff alone and write_read has no row, so the rows alone would not take those two benches to every corner. `--at temp=27,85` runs every corner at both temperatures, and each run prints its 0.9 V figures after `alterparam` (write_read prints 1.2 V figures only). That is 50 ngspice runs, 10 for each bench, with nominal devices and one thread each.

Wall time 45.0 s on 3 cores (`-j 3` under `taskset -c 0,1,2`), 120.9 s of user time. Every run ended with all its figures, and none printed `failed` or an `Error:` line. signoff's own values.csv holds only the rows without samples (wsnm_nominal, read_delay_nominal, write_trip, write_trip_0v9), so the figures were taken from the run folders by

    tclsh runs/crossings_table.tcl collect build/studies/crossings runs/ppn10t/studies/crossings/crossings-1.csv
    tclsh runs/crossings_table.tcl table runs/ppn10t/studies/crossings/crossings-1.csv signoff/ppn10t.limits.toml runs/ppn10t/studies/crossings/crossings-1.md

The first keeps five significant digits, as signoff prints them. The table of worst crossings and of crossings past a limit is `runs/ppn10t/studies/crossings/crossings-1.md`. At 1.2 V the figures by crossing are:

| Crossing | hsnm (mV) | wsnm (mV) | vtrip (mV) | tread (ns) | droop (mV) | Q at WL fall (mV) | XL at the read (mV) | droop after a write (mV) |
|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 492.41 | 510.38 | 369.65 | 0.03507 | 25.691 | 1184.7 | 359.4 | 13.159 |
| tt 85 °C | 467.2 | 483.61 | 372.66 | 0.03551 | 28.449 | 1181.9 | 291.34 | 15.849 |
| ss 27 °C | 508.61 | 514.38 | 354.63 | 0.05451 | 24.842 | 1173.1 | 458.56 | 12.835 |
| ss 85 °C | 485.11 | 489.89 | 354.64 | 0.05486 | 27.876 | 1166.5 | 378.3 | 15.804 |
| ff 27 °C | 474.16 | 503.61 | 391.67 | 0.0247 | 24.865 | 1187.3 | 279.01 | 12.145 |
| ff 85 °C | 447.91 | 475.56 | 396.68 | 0.02519 | 27.432 | 1186.1 | 249.89 | 14.413 |
| sf 27 °C | 475.56 | 479.3 | 460.64 | 0.02342 | 51.8 | 1181.1 | 504.07 | 38.454 |
| sf 85 °C | 455.14 | 462.97 | 459.65 | 0.02413 | 41.211 | 1178.8 | 420 | 27.535 |
| fs 27 °C | 477.58 | ≤ 518.15 | 295.64 | 0.05913 | 25.877 | 1185.2 | 258.47 | 14.352 |
| fs 85 °C | 457.88 | 482.61 | 301.66 | 0.05767 | 28.759 | 1182.2 | 234.84 | 17.185 |

rsnm equals hsnm at every crossing. The last three columns are the write_read bench's VSS reading (the cell itself, extracted), 1 ns after a write of '1' with 16 fF on RBL. The one 1.2 V figure past a binding limit is droop at sf and 27 °C, 51.8 mV against 50 mV, at a crossing outside rbl_droop's own (ff, 85 °C). No 0.9 V figure passes a limit of the stretch rows.

## Run cr2: read stack levels at the same crossings

`PATH=$PWD/bin:$PATH taskset -c 0,1,2 signoff sim signoff/ppn10t.toml stack --corner tt,ss,ff,sf,fs --at temp=27,85 --samples 0 -j 3 --out build/studies/crossings_stack` at the same commit and tree, 2026-12-25, 3.2 s on 3 cores. The stack bench holds extracted cells at DC, each in a state held for long.

| Crossing | istack_off (nA) | iacc (nA) | vrm_hi (mV) | qacc (aC) |
|---|---|---|---|---|
| tt 27 °C | 0.0012199 | 0.0095642 | 792.4 | 324.19 |
| tt 85 °C | 0.0023838 | 0.11598 | 795.3 | 371.44 |
| ss 27 °C | 0.0012011 | 0.0029332 | 748.76 | 323.08 |
| ss 85 °C | 0.0015824 | 0.010091 | 790.01 | 369.37 |
| ff 27 °C | 0.0014178 | 0.063825 | 799.52 | 306.23 |
| ff 85 °C | 0.0080781 | 0.6621 | 800.89 | 350.32 |
| sf 27 °C | 0.0016255 | 0.15092 | 806.83 | 302.36 |
| sf 85 °C | 0.01271 | 1.3121 | 808.69 | 354.91 |
| fs 27 °C | 0.0012017 | 0.0030091 | 739.93 | 321.96 |
| fs 85 °C | 0.0016167 | 0.010321 | 785.32 | 373.75 |

The droop hand check of the design notes, (qacc + 15 × istack_off × 10 ns) / crbl with crbl from run cr1, gives (302.36 + 0.24) aC / 14.22 fF = 21.3 mV at sf and 27 °C and 25.0 mV at sf and 85 °C, against 51.8 and 41.2 mV of the droop bench. At tt, ss, ff and fs it gives 20.0 to 24.4 mV against 24.8 to 28.8 mV.

## Run cr3: node XL of the accessed row in the droop bench

The ten droop run folders of run cr1 were copied to `build/studies/droop_xl` with signoff's `.spiceinit`, and three measures were added after the droop figure is printed: `v(xdut.xl15)` at 9.2 ns (just after WL15 falls, ending row 15's write of '1'), at 11 ns (RWL15 rising) and 10 ns later. Each copy ran as `ngspice -b run.sp` in its folder, three at once, 13 s for the ten, 2026-12-25. The droop figures came out as in run cr1.

| Crossing | XL15 at 9.2 ns (mV) | at 11 ns (mV) | at the end (mV) | droop (mV) |
|---|---|---|---|---|
| tt 27 °C | 359.5 | 327.5 | 273.3 | 25.691 |
| tt 85 °C | 294.7 | 260.8 | 233.7 | 28.449 |
| ss 27 °C | 461.5 | 426.8 | 367.7 | 24.842 |
| ss 85 °C | 387.0 | 343.9 | 281.4 | 27.876 |
| ff 27 °C | 273.3 | 252.1 | 236.8 | 24.865 |
| ff 85 °C | 243.0 | 233.7 | 233.0 | 27.432 |
| sf 27 °C | 500.5 | 472.0 | 415.8 | 51.8 |
| sf 85 °C | 419.5 | 385.6 | 324.6 | 41.211 |
| fs 27 °C | 257.7 | 240.5 | 237.8 | 25.877 |
| fs 85 °C | 236.0 | 224.9 | 224.9 | 28.759 |

The 1.2 V pass only. Row 15 held '0' until its write, so XL15 starts from VDD and is still falling when the read starts 1.9 ns after WL15 falls.
