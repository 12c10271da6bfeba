# write_trip and hand runs

## Run t1: five corners

`signoff sim signoff/ppn10t.toml write_trip --corner tt,ss,ff,sf,fs --samples 0` on the extracted cell with the starting sizes, 2026-12-25.

| Corner | vtrip (mV) | vtrip_0v9 (mV) |
|---|---|---|
| tt | 431.65 | 234.63 |
| ss | 420.64 | 227.60 |
| ff | 445.67 | 245.66 |
| sf | 508.63 | 317.58 |
| fs | 366.68 | 170.64 |

## Run t2: mismatch at tt and fs

`signoff sim signoff/ppn10t.toml write_trip --corner tt,fs --samples 10`, extracted cell, 2026-12-25. Over samples 1 to 10, vtrip spans 404.65 to 442.66 mV at tt (sigma 11.5 mV) and 340.67 to 379.67 mV at fs (sigma 11.7 mV). vtrip_0v9 spans 207.63 to 245.63 mV at tt and 144.65 to 182.65 mV at fs.

## Run t3: hand estimate against the schematic

`signoff sim signoff/ppn10t.toml hand write_trip --corner tt,ss,ff,sf,fs --schematic --samples 0`, 2026-12-25. The hand bench fits k and Vt of each device from two saturation currents and prints the estimate of `habsize/hand.tcl`. `tests/sim/hand.test` repeats the tt pair on every `make test`.

| Corner | k PG / PD / PU / PX (uA/V2) | Vt PG / PD / PU / PX (mV) | VM (mV) | vtrip hand (mV) | vtrip bench (mV) |
|---|---|---|---|---|---|
| tt | 292.0 / 415.4 / 56.0 / 116.0 | 478.7 / 490.8 / 239.3 / 248.2 | 632.5 | 424.5 | 433.66 |
| ss | 267.1 / 389.6 / 50.5 / 109.1 | 517.7 / 527.0 / 355.0 / 342.7 | 621.7 | 421.2 | 422.63 |
| ff | 314.3 / 438.4 / 60.3 / 122.4 | 437.1 / 452.4 / 130.0 / 160.5 | 641.6 | 433.6 | 448.69 |
| sf | 279.0 / 399.2 / 57.1 / 118.1 | 412.5 / 431.5 / 400.4 / 393.8 | 602.8 | 476.5 | 510.62 |
| fs | 302.3 / 428.0 / 53.9 / 113.3 | 540.1 / 546.0 / 99.0 / 120.7 | 691.4 | 364.8 | 369.69 |

The schematic figures sit 2 to 3 mV above the extracted ones of run t1.
