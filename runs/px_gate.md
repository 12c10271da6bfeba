# PX gate study runs

## Run p1: node X and hold SNM

`signoff sim signoff/ppn10t.toml node_x --corner tt,sf --schematic --samples 0`, starting sizes, 2026-12-25. The cell itself is the VSS reading, and the other two are derived from its netlist by `habsize/variant.tcl`.

| Reading | vx tt (mV) | vx sf (mV) | hsnm tt (mV) | hsnm sf (mV) |
|---|---|---|---|---|
| VSS (the cell) | 230.93 | 228.91 | 490.32 | 481.29 |
| inverter input | 1141.1 | 1130.7 | 499.81 | 477.09 |
| own output | 231.29 | 253.38 | 359.75 | 308.16 |

## Run p2: a write of '1', read 1 ns later

`signoff sim signoff/ppn10t.toml write_read --corner sf --schematic --samples 0`, 2026-12-25. WL falls at 3.05 ns and RWL crosses VDD/2 at 4.05 ns.

| Reading | Q at WL fall (mV) | XL at the read (mV) | RBL droop 10 ns into the read (mV) |
|---|---|---|---|
| VSS (the cell) | 1182.1 | 464.07 | 29.975 |
| inverter input | 1177.9 | 1130.9 | 1200 |
| own output | 727.82 | 545.93 | 80.649 |
