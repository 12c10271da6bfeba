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

## Run cr4: five benches at twenty crossings, sizes of b2fa6bc

`make netlists layout benches` (a fresh clone, so every view was built), then

    PATH=$PWD/bin:$PATH taskset -c 0,1,2 signoff sim signoff/ppn10t.toml snm write_trip write_read read droop --corner tt,ss,ff,sf,fs --at temp=27,85 --samples 0 -j 3 --out build/studies/crossings

at commit `b2fa6bc`, 2026-12-26 (13:20:16 to 13:21:05 UTC), with the sizes of `sizes/ppn10t.param` there (PD 0.42/0.35, PU 0.42/0.35, PX 1.65/0.35, PG 0.42/0.35, RA 0.42/0.15 and RD 0.42/0.50 um). The tree held no edits. `--corner` still names all five corners, because the two droop rows sit at ff and sf alone and write_read has no row. As in run cr1 that is 50 ngspice runs, 10 for each bench, with nominal devices and one thread each.

Wall time 48.7 s on 3 cores (`-j 3` under `taskset -c 0,1,2`), 117.4 s of user time. Every run ended with all its figures, and none printed `failed` or an `Error:` line. The figures were taken from the run folders by

    tclsh runs/crossings_table.tcl collect build/studies/crossings runs/ppn10t/studies/crossings/crossings-2.csv
    tclsh runs/crossings_table.tcl table runs/ppn10t/studies/crossings/crossings-2.csv signoff/ppn10t.toml runs/ppn10t/studies/crossings/crossings-2.md

The table was written by `runs/crossings_table.tcl` as changed in commit `a03daf6`, after the run, which reads the project configuration with its include, so that the droop limit names rbl_droop_sf beside rbl_droop. The same script gives the committed `crossings-1.md` unchanged from `crossings-1.csv` and the limits file. At 1.2 V the figures by crossing are:

| Crossing | hsnm (mV) | wsnm (mV) | vtrip (mV) | tread (ns) | droop (mV) | Q at WL fall (mV) | XL at the read (mV) | droop after a write (mV) |
|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 478.23 | 535.77 | 399.65 | 0.05354 | 27.409 | 1187.1 | 347.75 | 17.543 |
| tt 85 °C | 448.39 | 518 | 405.68 | 0.05605 | 30.522 | 1185.2 | 274.85 | 21.068 |
| ss 27 °C | 500.68 | 536.99 | 391.62 | 0.07836 | 26.566 | 1180.3 | 439.31 | 16.685 |
| ss 85 °C | 472.76 | 521.29 | 393.66 | 0.08146 | 30.271 | 1175 | 356.86 | 20.741 |
| ff 27 °C | 453.26 | 530.75 | 417.66 | 0.03847 | 26.053 | 1188.7 | 270.65 | 16.713 |
| ff 85 °C | 422.28 | 511.95 | 426.69 | 0.04062 | 28.577 | 1187.9 | 231.48 | 19.275 |
| sf 27 °C | 477.28 | 493.99 | 498.61 | 0.037 | 30.774 | 1185.2 | 481.96 | 19.879 |
| sf 85 °C | 455.19 | 487.08 | 500.64 | 0.03925 | 30.291 | 1183.2 | 396.5 | 19.246 |
| fs 27 °C | 431.77 | ≤ 549.25 | 319.67 | 0.08325 | 29.605 | 1187.3 | 245.98 | 20.951 |
| fs 85 °C | 408.6 | ≤ 519.28 | 330.68 | 0.08519 | 32.658 | 1185.3 | 213.37 | 24.308 |

rsnm equals hsnm at every crossing. No figure at any crossing passes a binding or stretch limit. The highest droop is 32.658 mV at fs and 85 °C, and at the crossings of rbl_droop_sf it is 30.774 mV (sf, 27 °C) and 30.291 mV (sf, 85 °C), with nominal devices. The rejected PX gate readings of write_read droop RBL by 18.623 to 28.181 mV (own output) and discharge it fully (inverter input) at every crossing.

## Run cr5: read stack levels at the same crossings

`PATH=$PWD/bin:$PATH taskset -c 0,1,2 signoff sim signoff/ppn10t.toml stack --corner tt,ss,ff,sf,fs --at temp=27,85 --samples 0 -j 3 --out build/studies/crossings_stack` at the same commit and tree, 2026-12-26 (13:21:08 to 13:21:12 UTC), 3.4 s on 3 cores. The figures are signoff's printed ones. vrm_lo is RM of a held '1' with RWL low.

| Crossing | istack_off (nA) | iacc (nA) | vrm_lo (mV) | vrm_hi (mV) | qacc (aC) |
|---|---|---|---|---|---|
| tt 27 °C | 0.0012199 | 0.018411 | 0.039879 | 772.19 | 327.97 |
| tt 85 °C | 0.0023838 | 0.15688 | 0.19686 | 785.12 | 380.24 |
| ss 27 °C | 0.0012011 | 0.0086347 | 0.0016312 | 711.37 | 326.86 |
| ss 85 °C | 0.0015824 | 0.072221 | 0.013846 | 725.67 | 377.66 |
| ff 27 °C | 0.0014178 | 0.043085 | 0.17572 | 811.3 | 310.5 |
| ff 85 °C | 0.0080781 | 0.30237 | 0.79039 | 828.27 | 356.96 |
| sf 27 °C | 0.0016255 | 0.044233 | 0.33906 | 841.96 | 304.25 |
| sf 85 °C | 0.01271 | 0.3423 | 1.1962 | 854.02 | 345.93 |
| fs 27 °C | 0.0012017 | 0.0072465 | 0.0058444 | 706.15 | 325.47 |
| fs 85 °C | 0.0016167 | 0.043218 | 0.054536 | 733.8 | 381.17 |

istack_off is the same as in run cr2 at every crossing, since the off stack's current is set by RA, which is off and kept its size. The droop hand check, (qacc + 15 × istack_off × 10 ns) / crbl with crbl from run cr4, gives (304.25 + 0.24) aC / 15.234 fF = 20.0 mV at sf and 27 °C and (345.93 + 1.91) aC / 15.267 fF = 22.8 mV at sf and 85 °C, against 30.774 and 30.291 mV of the droop bench. At tt, ss, ff and fs it gives 19.0 to 23.4 mV against 26.1 to 32.7 mV. The bench lies 5.7 to 10.8 mV above the hand check at every crossing.

## Run cr6: nodes XL and RM of the accessed row in the droop bench

The ten droop run folders of run cr4 were copied to `build/studies/droop_xl` with signoff's `.spiceinit`, and measures were added after the 1.2 V droop figure is printed: `v(xdut.xl15)` at 9.2 ns (just after WL15 falls), at 11 ns (RWL15 rising) and at the end of the droop window (RWL15 crossing VDD/2 plus 10 ns, 21.005 ns), as in run cr3, and `v(xdut.x15_rm)`, node RM of row 15, at 11 ns, which run cr3 did not take. Each copy ran as `ngspice -b run.sp` in its folder, three at once under `taskset -c 0,1,2`, 2026-12-26. The copies ran twice, first with the three XL15 measures alone (13:21:29 to 13:21:43 UTC, 14.1 s for the ten) and then with RM15 added (13:24:32 to 13:24:45 UTC, 13.6 s). Both passes gave the same XL15 figures, and the droop figures came out as in run cr4. The table is the second pass.

| Crossing | XL15 at 9.2 ns (mV) | at 11 ns (mV) | at the end (mV) | RM15 at 11 ns (mV) | droop (mV) |
|---|---|---|---|---|---|
| tt 27 °C | 342.6 | 312.0 | 258.1 | -106.4 | 27.409 |
| tt 85 °C | 272.0 | 239.3 | 206.5 | -115.2 | 30.522 |
| ss 27 °C | 439.4 | 406.8 | 348.8 | -73.1 | 26.566 |
| ss 85 °C | 361.1 | 321.1 | 258.0 | -89.0 | 30.271 |
| ff 27 °C | 258.1 | 236.3 | 216.9 | -133.3 | 26.053 |
| ff 85 °C | 216.6 | 207.1 | 205.3 | -121.7 | 28.577 |
| sf 27 °C | 477.3 | 448.6 | 393.0 | -11.7 | 30.774 |
| sf 85 °C | 393.9 | 360.1 | 298.1 | -22.4 | 30.291 |
| fs 27 °C | 240.4 | 223.2 | 218.9 | -173.5 | 29.605 |
| fs 85 °C | 206.3 | 197.6 | 197.3 | -165.0 | 32.658 |

The 1.2 V pass only. Row 15 held '0' until its write, so XL15 starts from VDD and is still falling when the read starts 1.9 ns after WL15 falls. RM15 is below ground when RWL15 rises at every crossing, where the stack bench's held '1' has it within 1.2 mV of ground (vrm_lo, run cr5).

Two more copies, of the tt and fs folders at 27 °C and kept outside the repository's build folder, wrote RBL, XL15, Q15 and RM15 over the run with `wrdata` and printed no new figure. In both, RM15 leaves ground as XL15 falls from VDD during the write of row 15 (-40 mV at tt and -32 mV at fs at 7.31 ns, -102 and -168 mV at 9 ns) and stays there until RWL15 rises.
