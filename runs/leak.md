# Leak bench runs

Hold leakage of the extracted cell at the picked sizes (PD 1.26, PU 0.42, PX 0.84, PG 0.42, RA and RD 0.42 um), nominal devices, 1.2 V.

## Run lk1: five corners from 25 to 125 °C

    make benches
    taskset -c 6,7 signoff sim signoff/ppn10t.toml leak --at temp=25,50,75,100,125 --samples 0 -j 2 --out OUT

at commit `98c6ef3` with the leak bench, its post script `habsize/leak.tcl` and its `[[bench]]` entry not yet committed, 2026-12-25, on 2 of the machine's 8 cores: 72.0 s wall time, 137.5 s user and 4.3 s system time for the 25 runs, about 5.7 core-seconds a run. ileak_0 and ileak_1 in pA.

| Corner | Temperature (°C) | ileak_0 | ileak_1 |
|---|---|---|---|
| tt | 25 | 1821.35 | 1821.35 |
| tt | 50 | 6655.5 | 6655.5 |
| tt | 75 | 18914.5 | 18914.5 |
| tt | 100 | 44138.2 | 44138.2 |
| tt | 125 | 88427 | 88426.8 |
| ss | 25 | 48.8989 | 48.8981 |
| ss | 50 | 261.987 | 261.986 |
| ss | 75 | 1066.63 | 1066.63 |
| ss | 100 | 3456.99 | 3456.99 |
| ss | 125 | 9275.41 | 9275.4 |
| ff | 25 | 36040.1 | 36040.1 |
| ff | 50 | 84876 | 84876 |
| ff | 75 | 167451 | 167451 |
| ff | 100 | 288882 | 288882 |
| ff | 125 | 450041 | 450039 |
| sf | 25 | 10.5417 | 10.5377 |
| sf | 50 | 60.2152 | 60.1807 |
| sf | 75 | 276.599 | 276.423 |
| sf | 100 | 1043.39 | 1042.67 |
| sf | 125 | 3302.03 | 3299.56 |
| fs | 25 | 112814 | 112814 |
| fs | 50 | 208656 | 208656 |
| fs | 75 | 340581 | 340581 |
| fs | 100 | 506318 | 506318 |
| fs | 125 | 702096 | 702096 |

The current moved by at most 0.03% over the last 10 us of a hold, at sf and 25 °C in state '1'. Earlier versions of the deck held each state for 10 and 30 us. With 30 us the post script refused sf at 25 °C, whose state '1' current still fell by 1.5% over the last 10 us. A run of 300 us at that crossing showed the current settled to 10.537 pA from about 50 us after the write, as XL came down in subthreshold to 222.7 mV. Before the deck took Gear integration and a gmin of 1 fS, the same bench gave 1830.4 pA at tt and 25 °C with the source currents ringing by about 20 nA around it, and the RBL and WBL sources each drew about 1.2 pA through gmin alone.

## Run lk2: the hand sum of off currents

`tclsh tests/all.tcl -file tests/sim/leak.test RESULTS` in the same tree, 2026-12-25. The device decks of `habsize first` ran at tt and 25 °C at the picked sizes, and the leak bench through `signoff sim --corner tt --at temp=25`.

| Device | ioff (pA) |
|---|---|
| PD, nfet_01v8_lvt 1.26/0.35 | 0.728577 |
| PG, nfet_01v8_lvt 0.42/0.35 | 0.248301 |
| PU, pfet_01v8_lvt 0.42/0.35 | 2178.31 |
| PX, pfet_01v8_lvt 0.84/0.35, on in hold | 1948.65 |
| RA, nfet_01v8 0.42/0.15 | 0.0275665 |
| RD, nfet_01v8 0.42/0.15, on or at 0.23 V in hold | 0.0275665 |

The sum over PG, PD, PU and RA is 2179.3 pA, against 1821.3 pA from the bench, 1.197 times as much, within the test's factor of 1.5 both ways. A deck with PU alone at the same corner and temperature (pfet_01v8_lvt 0.42/0.35, Vgs = 0, gmin 1 fS) gives 2178.31 pA at |Vds| = 1.2 V and 1820.09 pA at 0.969 V, which is VDD less XL in the bench's held '1'.

## Run lk3: the hand sum of off currents at PD 0.42, PX 1.65 and RD 0.42/0.50 um

`tclsh tests/sim/leak.test` at commit `b2fa6bc`, 2026-12-26, on 3 of the machine's 8 cores, 22.6 s for the file's two tests. The device decks of `habsize first` ran at tt and 25 °C at the committed sizes, and the leak bench through `signoff sim --corner tt --at temp=25`, which gave ileak = 1855.76 pA as in the sign-off run of commit b2fa6bc (run ds12 of `runs/droop_sf.md`).

| Device | ioff (pA) |
|---|---|
| PD, nfet_01v8_lvt 0.42/0.35 | 0.248301 |
| PG, nfet_01v8_lvt 0.42/0.35 | 0.248301 |
| PU, pfet_01v8_lvt 0.42/0.35 | 2178.31 |
| PX, pfet_01v8_lvt 1.65/0.35, on in hold | 4151.19 |
| RA, nfet_01v8 0.42/0.15 | 0.0275665 |
| RD, nfet_01v8 0.42/0.50, on or at 0.21 V in hold | 0.0959458 |

The same decks give vt = 648.3 mV and isat = 61.37 uA for RA and vt = 598.3 mV and isat = 28.03 uA for RD, the longer device having the lower threshold.

The sum over PG, PD, PU and RA is 2178.8 pA, against 1855.8 pA from the bench, 1.174 times as much, and `leak-hand-against-bench` passes. The deck of run lk2 with PU alone (pfet_01v8_lvt 0.42/0.35, Vgs = 0, gmin 1 fS, tt, 25 °C) gives 2178.31 pA at |Vds| = 1.2 V and 1855.27 pA at 0.992 V, which is VDD less XL (208.3 mV) in the held '1' of run lk4.

The file's second test, `leak-settled-grid-point`, failed as it is listed in `tests/sim/misses.txt`. At wpd 0.42 and lpu 0.50, with the other sizes as committed, ss and 27 °C, the current of the stored '0' moved from 1.812 to 1.782 pA over the last 10 us of its hold (1.7%) and that of the stored '1' from 1.919 to 1.860 pA (3.1%), against the 1% that `habsize/leak.tcl` allows.

## Run lk4: a hold of 300 us after the write of '1'

A copy of the built leak deck, `build/leak_explore/hold.spice`, whose transient runs to 360 us instead of 120 us and which writes the current, XL and Q to a file, run by

    signoff sim build/leak_explore/hold.toml hold --corner tt,sf --at temp=25 -j 2

at commit `b2fa6bc`, 2026-12-26, on 3 of the machine's 8 cores, 16.4 s wall time for both runs. The configuration holds the five corners of `signoff/ppn10t.limits.toml` and the bitcell, extracted. '1' is written at 60 us.

| Time after the write of '1' (us) | ileak at sf (pA) | XL at sf (mV) |
|---|---|---|
| 10 | 11.622 | 195.66 |
| 30 | 9.908 | 183.22 |
| 50 | 9.752 | 181.75 |
| 60, the bench's ileak_1 | 9.736 | 181.60 |
| 140 | 9.726 | 181.50 |
| 300 | 9.726 | 181.50 |

At sf and 25 °C the current of the stored '1' comes within 0.1% of its settled 9.726 pA 60.3 us after the write, so the bench's 60 us hold reads it 0.1% high. The stored '0' settles within 0.1% 25 us after its write. At tt and 25 °C both states are within 0.1% of 1855.76 pA less than 1 us after their writes, and XL holds 208.3 mV.
