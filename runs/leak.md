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
