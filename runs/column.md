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
