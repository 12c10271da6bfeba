# Column runs

The 16-cell column `ppn10t_col16` with its read, droop and stack benches. Each run names what it ran.

## Run c1: sign-off of the column's rows

`signoff run signoff/ppn10t.toml -v` on 8 cores, 2026-12-25, on the tree of commit `72c9a86` before its three spec rows and two other rows left `signoff/pending`; 4 min 8 s in all, spec 224 s. DRC, LVS and extraction of the column pass (180 devices and 37 ports match, 146.35 fF of wiring). The tables are printed by `tclsh runs/column_table.tcl` from `build/signoff/ppn10t/spec`.

| Corner | tread nominal (ns) | tread, 40 samples (ns) | Over 1 ns | tread_0v9 nominal (ns) | tread_0v9, 40 samples (ns) | Over 1 ns at 0.9 V |
|---|---|---|---|---|---|---|
| tt | 0.0359 | 0.0253 to 0.0579 | 0 | 0.1922 | 0.0855 to 0.7838 | 0 |
| ss | 0.0558 | 0.0373 to 0.0987 | 0 | 0.4760 | 0.1696 to 3.0752 | 8 |
| ff | 0.0253 | 0.0186 to 0.0381 | 0 | 0.1032 | 0.0526 to 0.3225 | 0 |
| sf | 0.0240 | 0.0181 to 0.0346 | 0 | 0.0761 | 0.0439 to 0.1750 | 0 |
| fs | 0.0605 | 0.0384 to 0.1169 | 0 | 0.8115 | 0.2310 to 4.8779 | 20 (1 with no fall in 5 ns) |

| Corner | droop, 40 samples (mV) | Over 50 mV | droop_0v9, 40 samples (mV) | Over 50 mV at 0.9 V | crbl (fF) |
|---|---|---|---|---|---|
| ff, 85 °C | 23.43 to 31.13 | 0 | 14.82 to 22.70 | 0 | 15.182 to 15.182 |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| read_delay | every sample at most 1 ns | 0.1169 ns | fs, sample 36 | met |
| read_delay_nominal | at most 1 ns | 0.0605 ns | fs | met |
| rbl_droop | every sample at most 50 mV | 31.13 mV | ff, 85 °C, sample 12 | met |
| read_delay_0v9 (stretch) | every sample at most 1 ns | 4.878 ns, and sample 29 at fs with no fall in 5 ns | fs | not met |
| rbl_droop_0v9 (stretch) | every sample at most 50 mV | 22.70 mV | ff, 85 °C, sample 19 | met |

Both open_rbl_contact entries are caught in the same run: lvs finds that RBL lacks one nfet_01v8 drain in the bitcell and 18 in the column, and read_delay_nominal has no figure at any corner, because RBL does not fall in 5 ns while every row holds its state.

## Run c2: where the droop comes from

`signoff sim signoff/ppn10t.toml droop --corner ff --at temp=85 --samples 0`, extracted column, nominal devices, 2026-12-25, with the droop bench of run c1 (two write phases, RWL15 rising at 8 ns): crbl 15.182 fF, droop 26.60 mV, droop_0v9 19.48 mV. The run's deck was then run again in its folder with its control section replaced by `meas ... find ... at=` of RBL and of the accessed row's inner node `x15_rm` at fixed times (1.2 V only).

| Time (ns) | 7.99 | 8.01 | 8.05 | 8.5 | 10 | 12 | 18 |
|---|---|---|---|---|---|---|---|
| RBL (V) | 1.19999 | 1.21017 | 1.19615 | 1.18954 | 1.18663 | 1.18531 | 1.18357 |
| RM of row 15 (V) | -0.069 | 0.272 | 0.508 | 0.632 | 0.690 | 0.717 | 0.749 |

RWL15 rises from 8.00 to 8.01 ns and lifts RBL by 10.2 mV. From there RBL loses 26.6 mV in 10 ns, 14 mV of it in the first 40 ps. RM of the accessed row, which RD (XL at 0.233 V) keeps near ground while RA is off, climbs toward VDD less RA's threshold once RA turns on, and its charge comes from RBL. RM starts below ground, most likely pulled there through RD's gate overlap as XL fell by about 1 V when row 15 was written '1'; that was not looked into further.

## Run c3: the droop hand check

`tclsh tests/sim/droop.test` (the stack, droop and levels benches by `signoff sim` at ff, 85 °C, nominal, extracted), 2026-12-25, with the droop bench of run c1 and again with that of run c5, which gave the same figures.

| Figure | Value |
|---|---|
| istack_off, one unaccessed stack holding '0', RWL low | 0.008078 nA |
| iacc, the accessed stack holding '1', RWL high, DC | 0.6633 nA |
| RM holding '1', RWL low / high, DC | 1.45 / 800.8 mV |
| qacc, charge from RBL held at VDD into one accessed cell, from RWL at VDD to 10 ns after RWL at VDD/2 | 351.3 aC |
| crbl, the column's RBL at 1 MHz | 15.182 fF |
| crbl of one extracted cell, levels bench, times 18 rows | 18 × 0.8312 = 14.962 fF |
| leakage only, 15 × istack_off × 10 ns / crbl | 0.080 mV |
| hand droop, leakage and qacc over crbl | 23.22 mV |
| droop bench | 26.60 mV |
| hand / bench | 0.873 |

The column's RBL capacitance is 1.5% above 18 lone cells' (`droop-crbl-cells`, within 10%). The leakage of the 15 unaccessed stacks is 0.3% of the droop. The single cell with RBL held at VDD draws 351 aC in the window, which on the column's 15.2 fF is 23.1 mV. The bench droops 13% more than the hand. Its RBL is not held but starts the window 10 mV above VDD, and how much of the difference that explains was not separated.

## Run c4: wire resistance

The RBL wire is met2, 0.26 um wide and 49.68 um long (18 rows of 2.760 um), 191 squares: 23.9 Ω at the 125 mΩ/sq of Magic's sky130A extraction rules and 27.7 Ω at their 145 mΩ/sq. Spread over its 15.2 fF, that adds about RC/2 = 0.2 ps to a read, under 1% of the fastest tread of run c1 (18.1 ps). The column is therefore extracted with `parasitics = "c"`.

To see what the rest of the resistance does, the read bench was run on an extraction with `parasitics = "rc"` (a copy of the configuration with that one key, `signoff sim ... read --samples 0`, 2026-12-25). Magic then gives 1169 resistors, among them about 275 Ω from each RA drain to the RBL met2 through licon, li, mcon and via1.

| Corner | tread "c" (ns) | tread "rc" (ns) | "rc" / "c" | tread_0v9 "c" (ns) | tread_0v9 "rc" (ns) |
|---|---|---|---|---|---|
| tt | 0.0359 | 0.0382 | 1.062 | 0.1922 | 0.1959 |
| ss | 0.0558 | 0.0581 | 1.040 | 0.4760 | 0.4809 |
| ff | 0.0253 | 0.0274 | 1.084 | 0.1032 | 0.1065 |
| sf | 0.0240 | 0.0260 | 1.083 | 0.0761 | 0.0791 |
| fs | 0.0605 | 0.0629 | 1.040 | 0.8115 | 0.8171 |

"c" reads 4 to 8% fast, 2.0 to 2.4 ps, from the contacts of the read stack rather than the wire. The worst read_delay sample (0.117 ns at fs) would stay about 8.5 times inside 1 ns. One "rc" run took 31.9 s on one core against 3.0 s for "c", so 205 read runs would cost about 6,500 core-seconds, more than the whole CI budget on 2 cores beside the rest; "c" stays, and its 4 to 8% is named with the read rows in the design notes.

## Run c5: sign-off with the three-phase write

The read and droop benches now write every row twice before the read (all rows one way, all the other way, then row 15 back), so that each row's last write flips it and a write that does not happen shows as a wrong state. `signoff run signoff/ppn10t.toml -v` on 8 cores, 2026-12-25, at the tree of the commit that made that change; 4 min 21 s in all, spec 233 s (224 s in c1). DRC, LVS and extraction pass, both open_rbl_contact entries are caught, and the figures of c1's tables are repeated within 0.0001 ns at 1.2 V, 0.005 ns at 0.9 V and 0.01 mV of droop. Tables by `tclsh runs/column_table.tcl`.

| Corner | tread nominal (ns) | tread, 40 samples (ns) | Over 1 ns | tread_0v9 nominal (ns) | tread_0v9, 40 samples (ns) | Over 1 ns at 0.9 V |
|---|---|---|---|---|---|---|
| tt | 0.0359 | 0.0253 to 0.0579 | 0 | 0.1922 | 0.0855 to 0.7840 | 0 |
| ss | 0.0558 | 0.0373 to 0.0987 | 0 | 0.4767 | 0.1698 to 3.0709 | 8 |
| ff | 0.0253 | 0.0186 to 0.0381 | 0 | 0.1032 | 0.0526 to 0.3225 | 0 |
| sf | 0.0240 | 0.0181 to 0.0346 | 0 | 0.0761 | 0.0439 to 0.1750 | 0 |
| fs | 0.0605 | 0.0384 to 0.1168 | 0 | 0.8116 | 0.2310 to 4.8779 | 20 (1 with no fall in 5 ns) |

| Corner | droop, 40 samples (mV) | Over 50 mV | droop_0v9, 40 samples (mV) | Over 50 mV at 0.9 V | crbl (fF) |
|---|---|---|---|---|---|
| ff, 85 °C | 23.43 to 31.13 | 0 | 14.82 to 22.70 | 0 | 15.182 to 15.182 |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| read_delay | every sample at most 1 ns | 0.11685 ns | fs, sample 36 | met |
| read_delay_nominal | at most 1 ns | 0.0605 ns | fs | met |
| rbl_droop | every sample at most 50 mV | 31.134 mV | ff, 85 °C, sample 12 | met |
| read_delay_0v9 (stretch) | every sample at most 1 ns | 4.878 ns, and sample 29 at fs with no fall in 5 ns | fs | not met |
| rbl_droop_0v9 (stretch) | every sample at most 50 mV | 22.70 mV | ff, 85 °C, sample 19 | met |

## Run c6: the droop hand check at PD 0.42, PX 1.65 and RD 0.42/0.50 um

`tclsh tests/sim/droop.test` (the stack, droop and levels benches by `signoff sim` at ff, 85 °C, nominal, extracted) at commit `b2fa6bc`, 2026-12-26, on 3 of the machine's 8 cores, 14.7 s. All 16 tests pass.

| Figure | Value |
|---|---|
| istack_off, one unaccessed stack holding '0', RWL low | 0.008078 nA |
| iacc, the accessed stack holding '1', RWL high, DC | 0.3024 nA |
| RM holding '1', RWL low / high, DC | 0.79 / 828.3 mV |
| qacc, charge from RBL held at VDD into one accessed cell, from RWL at VDD to 10 ns after RWL at VDD/2 | 356.96 aC |
| crbl, the column's RBL at 1 MHz | 15.627 fF |
| crbl of one extracted cell, levels bench, times 18 rows | 18 × 0.8527 = 15.348 fF |
| leakage only, 15 × istack_off × 10 ns / crbl | 0.078 mV |
| hand droop, leakage and qacc over crbl | 22.92 mV |
| droop bench | 28.58 mV |
| hand / bench | 0.802 |

The column's RBL capacitance is 1.8% above 18 lone cells' (`droop-crbl-cells`, within 10%). The leakage of the 15 unaccessed stacks is 0.3% of the droop. The bench droops 25% more than the hand, against 13% in run c3, and the hand stays inside the test's 35%. Run c7 puts 2.6 mV of the difference on the read 2 ns after the write, whose RM starts further below ground than at the earlier sizes. With the read 30 ns later the hand is 0.882 of the bench. The rest, about 3 mV, was not separated, as in run c3.

## Run c7: where the droop comes from

At commit `b2fa6bc`, 2026-12-26, on 3 of the machine's 8 cores. The droop bench's run at ff and 85 °C of run c6 (nominal devices, extracted column, the three-phase write of run c5, RWL15 rising at 11 ns) gave crbl 15.627 fF, droop 28.58 mV and droop_0v9 23.23 mV. Its deck was run again in a copy of its folder with its control section replaced by `meas ... find ... at=` of RBL, of the accessed row's inner node `x15_rm` and of its `xl15` at fixed times (1.2 V only, 1.9 s).

| Time (ns) | 10.99 | 11.01 | 11.05 | 11.5 | 13 | 15 | 21 |
|---|---|---|---|---|---|---|---|
| RBL (V) | 1.19999 | 1.20806 | 1.19194 | 1.18538 | 1.18246 | 1.18115 | 1.17951 |
| RM of row 15 (V) | -0.121 | 0.231 | 0.507 | 0.631 | 0.689 | 0.716 | 0.751 |
| XL of row 15 (V) | 0.207 | 0.241 | 0.247 | 0.224 | 0.207 | 0.205 | 0.205 |

RWL15 rises from 11.00 to 11.01 ns and lifts RBL by 8.1 mV. From there RBL loses 28.6 mV in 10 ns, 16.1 mV of it in the first 40 ps. XL15 is 216 mV when WL15 falls at 9.1 ns. RM starts the read 121 mV below ground, against 69 mV in run c2.

A second copy moved the read 30 ns later (precharge released at 40.5 ns, RWL15 rising at 41 ns, the transient to 51.5 ns, 3.1 s). RM was then 57 mV below ground when RWL15 rose, XL15 was 205 mV, and RBL drooped 25.98 mV. So 2.6 mV of the 28.6 mV comes from reading 2 ns after the write, while RM is still further below ground. Why RM recovers this slowly was not looked into.

## Run c8: wire resistance

The RBL wire is met2, 0.26 um wide and 52.92 um long (18 rows of 2.940 um), 204 squares: 25.4 Ω at 125 mΩ/sq and 29.5 Ω at 145 mΩ/sq. Spread over its 15.6 fF that adds about RC/2 = 0.23 ps to a read, under 1% of the fastest tread of the sign-off run of commit b2fa6bc (31.1 ps, run ds12 of `runs/droop_sf.md`).

The read bench on both extractions, nominal devices, at commit `b2fa6bc`, 2026-12-26, on 3 of the machine's 8 cores:

    signoff sim signoff/ppn10t.toml read --samples 0 -j 3
    signoff sim build/column_explore/rc.toml read --samples 0 -j 3

where `rc.toml` is a copy of `signoff/ppn10t.toml` with `parasitics = "rc"` in the column's `[[cell]]`. Magic then gives 1161 resistors.

| Corner | tread "c" (ns) | tread "rc" (ns) | "rc" / "c" | tread_0v9 "c" (ns) | tread_0v9 "rc" (ns) |
|---|---|---|---|---|---|
| tt | 0.05354 | 0.05510 | 1.029 | 0.25857 | 0.26236 |
| ss | 0.07836 | 0.08012 | 1.022 | 0.49333 | 0.49907 |
| ff | 0.03847 | 0.03999 | 1.040 | 0.15640 | 0.15937 |
| sf | 0.03700 | 0.03843 | 1.039 | 0.13211 | 0.13469 |
| fs | 0.08325 | 0.08525 | 1.024 | 0.65672 | 0.66294 |

"c" reads 2 to 4% fast, 1.4 to 2.0 ps. The "c" figures equal the nominal ones of the sign-off run. The five "c" runs took 6.4 s wall and 13.5 s of user time, the five "rc" runs 68.5 s wall and 165.3 s, about 33 s a run against 2.7 s, twelve times as much.
