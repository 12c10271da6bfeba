# habcell-margin-sizer

habcell-margin-sizer sizes SRAM bitcells on SKY130 at 1.2 V with low-threshold devices. Its tool, `habsize`, is a Tcl program that drives ngspice over the same testbench decks that the sign-off runs, and it judges margins as mean minus three sigma under mismatch. The sizing is proven on two cells that are drawn, extracted and signed off.

## Cells

| Cell | Role | Read |
|---|---|---|
| ppn10t | the central cell, the read-decoupled PPN10T cell of "An improved read-assist energy efficient single ended P-P-N based 10T SRAM cell for wireless sensor network" | single-ended on RBL through the RA and RD stack |
| sram6t | a plain 6T cell, carried as the reference and measured for comparison | differential on BL and BLB |

Each cell has one size file, `sizes/CELL.param`. The schematics, benches, layout scripts and `habsize` all read it, and nothing else holds a size.

## Set-up

We use tclsh 8.6 with tcllib, xschem, Magic, netgen, ngspice, KLayout, gnuplot, git and the sky130A PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off tool, which must be on `PATH`. The specification names no tool versions, and the ones served here are these.

| Tool | Version |
|---|---|
| xschem | 3.4.7 |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 |
| gnuplot | 6.0 patchlevel 2 (Debian's gnuplot-nox, installed by `.ci/run`) |

The locked specification is copied once into `signoff/` from the project's root with the command below, and the copies are committed. CI (`.ci/run`) never copies it, and `signoff run` compares the committed copies with the lock.

    rsync -rl --exclude pending ../shared/lock/ .

## Commands

Two commands take a fresh clone to its tests and its first sizes, from the project's root.

    bin/setup make test
    bin/setup habsize first ppn10t -vdd 1.2

`bin/setup` installs the Debian packages of `packages.txt` that the machine lacks (by `apt-get`, as root or through sudo), then runs the command after it with `bin/` on `PATH`, `$HOME/.xschem` made, and `PDK_ROOT` and `PYTHON_EXE` set to `/opt/pdk` and `/opt/eda/bin/python3` where they are not set. A package that will not install stops it with a line naming the package, before the command runs. `.ci/run` calls it too. The tests come first because `habsize first` writes its hand sizes over the committed ones in `sizes/ppn10t.param` (`git checkout sizes` brings them back).

`habsize` is run from `bin/`, which goes on `PATH` from the project's root. It needs tclsh with tcllib, ngspice on `PATH` and `PDK_ROOT`. `habsize sweep` also needs xschem, Magic and `signoff`, and `PYTHON_EXE` naming a Python with the klayout module, and `habsize mc -extracted` needs `signoff`.

    export PATH=$PWD/bin:$PATH PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3
    habsize first ppn10t -vdd 1.2

`habsize first` measures the device constants at tt and 27 °C (one ngspice run per device type, decks in `benches/`, which also print each device's off current), solves the hand equations of `doc/sizing.md` for the cell ratio, the pull-up ratio and the read current, and writes `sizes/ppn10t.param` and `runs/ppn10t/first.txt`. `-vdd` takes a supply from 0.6 to 1.2 V, and 1.2 V is the default. A bad input, a missing tool or a failed run writes nothing. The new sizes then go through `make netlists layout` and `make signoff` like any other.

`habsize sweep` runs every point of a size grid at every corner with nominal devices, on the schematic netlist and the same bench decks that the sign-off runs, and takes each point's area from its own layout. Beside the benches it runs `signoff run drc.toml --only drc` on each point's drawing, from a configuration written into the point's folder, and the table gives each point's verdict (`clean`, `not clean: RULES` or `not drawn`) after its area. The `.md` names the rules that each point breaks. A point that is not clean keeps its figures. A verdict that can't be had (no report, a check that errs, an item that names no rule) stops the sweep like a failed run. With `-runs N -seed S` it also runs N mismatch samples at every point and corner, sample k at seed S*10000+k+1, and each point and corner keeps its nominal row ahead of the samples. That is 1 + N runs a bench where a nominal sweep takes one, and a sweep of more than 200000 runs is refused before it starts. `habsize mc` runs mismatch samples of the present sizes at each corner, on the schematic netlist or, with `-extracted`, on the cell as `signoff extract` gives it. Sample k (from 0) of seed S is always seed S*10000+k+1, so `-seed 0` gives the sign-off's own seeds 1 to 40, and `-sample K` runs one sample again. A braced list may be typed unquoted. The sweep runs by default the benches of every row of the cell. The Monte Carlo runs by default only the benches of the rows that are judged over samples, which for ppn10t is snm. The benches `write_trip`, `node_x` and `leak` belong to nominal rows, and they run under mismatch only when `-benches` names them, as in `-benches {snm node_x}`.

    habsize sweep ppn10t -vary {wpg 0.42:1.26:0.21 wpu 0.42:0.84:0.21} -corners {tt ss ff sf fs}
    habsize mc ppn10t -runs 40 -seed 11
    habsize mc ppn10t -runs 40 -seed 0 -extracted

Both build the views with `make` first, run one ngspice process a run in its own folder under `build/runs/`, as many at once as there are cores (`-j N` sets it), and print a progress line as runs finish. `-corners` names the corners and `-benches` the benches to run, and `-out` writes elsewhere than `runs/CELL/`. The sweep writes `runs/CELL/sweep-N.csv` and the Monte Carlo `runs/CELL/mc-N.csv`, each with a short `.md` beside it, and the Monte Carlo's holds the mean, sigma and mean-3σ of every figure at every corner, with the worst corner marked. A run that fails stops the command with its folder named, and no table is written. The models of each corner are cut from the kit's `sky130.lib.spice` once, into `$XDG_CACHE_HOME/habsize` or `$HOME/.cache/habsize`, and a damaged or stale file there is written again. `make mc-full` runs 500 samples of the default benches at every corner on the extracted cell, and CI does not run it. The Monte Carlo table carries the sizes it was run at, so that `habsize pick` can scale it.

`habsize pick` chooses the sizes from the last sweep and the last Monte Carlo in `runs/CELL/` (or `-from FOLDER`) and simulates nothing. It ranks only the points that are clean by the sweep's drc, names the others in its record, and refuses a sweep table without verdicts. Among the clean points that meet every binding row that the sweep measures, at every corner, and that lie within `-max-area`, it takes the one with the best worst-corner figure of the goal. A goal is a figure's name with `_3s` (mean-3σ, such as `rsnm_3s`) or `area` (the smallest point). Mean-3σ comes from a point's own samples where the sweep has them, and otherwise from its nominal figure and the Monte Carlo's sigma scaled by Pelgrom's law (`doc/sizing.md`). Equal goals go to the smaller area. A binding row of another cell (the column, the array) is printed as not judged by the pick. It writes `sizes/CELL.param`, whose head names the sweep and Monte Carlo, and `runs/CELL/pick-N.txt` with the ranking of the best ten points and why the chosen one won, or with `-out FOLDER` both into that folder, which it makes if need be. A sweep or Monte Carlo that lacks the goal, a binding row or a corner is refused, as is a bound that no point meets, and nothing is written.

    habsize pick ppn10t -goal rsnm_3s -max-area 25

`habsize sheet` writes the datasheet, [`doc/datasheet/ppn10t.md`](doc/datasheet/ppn10t.md), and its plots in `doc/datasheet/ppn10t/` from the last sign-off run, and simulates nothing. It reads `build/signoff/ppn10t/report.json` with the `spec/values.csv` and run folders beside it, the locked limits, `signoff/pending` and the sweep and Monte Carlo that the last pick named. The sheet begins with every row of the locked limits, met, unmet or not measured, with an unmet row's pending reason word for word. A row some of whose runs printed the figure as failed, as a read whose RBL never falls does, is unmet, with the worst of the other runs and the count of the failed ones from the run folders. It then gives the corners with their device speeds, the write figures on the rail line, the sizes with the pick record, the devices, the area with a picture of the layout, the faults and the plots: the butterflies and histograms at the worst corner, the read delay and droop against corner, the hold leakage against temperature, and the sweep's map of the goal where the size file names a pick record. The report holds the sha256 of each input that signoff read, and the sheet names the commit only when every one matches the checked-out file. Otherwise its first line names each input that differs and the table is marked stale. A report of a partial run (`--only`, `--early`), a missing or garbled report, one without a verdict, a row that the report does not know, an unparsed pending line and failed runs that the run folders do not bear out each stop the command, and the old datasheet stays. The plots are drawn by gnuplot and the layout by KLayout through `$PYTHON_EXE`. A fresh clone has no sign-off run, and the sheet then stops with `report.json: cannot read`, so the lines below first sign off the committed sizes, as CI does.

    git checkout sizes
    make signoff
    habsize sheet ppn10t

`habsize help` lists the commands, and `habsize help COMMAND` gives a command's options.

A full sizing runs the four sizing commands in turn, then `make netlists layout` and `make signoff` on the new sizes, and `make sheet`. The sweep names the benches of the rows that the pick judges and the printed write trip. With every bench of the cell it stops at point 3 (wpd 0.42, lpu 0.50), where the leak bench's current at ss and 27 °C still moves 1.2% over the last 10 us of its hold, past the 1% that its check allows (run pk7 of `runs/pick.md`). The pick judges the bitcell alone, so the sign-off of its sizes can still miss a row of the column. The sizes that this sequence gives (PD 1.26, PX 0.84, RD 0.42/0.15 um) miss rbl_droop_sf, so its `make signoff` ends in `SIGNOFF FAIL`, on that row alone, and `make` stops with an error. The committed sizes set PD, PX and RD from the droop runs of `runs/droop_sf.md` instead (`git checkout sizes` brings them back).

    habsize first ppn10t -vdd 1.2
    habsize sweep ppn10t -vary {wpd 0.42:1.26:0.21 lpu 0.35:0.65:0.15 lpd 0.35:0.45:0.10} -benches {snm write_trip}
    habsize mc ppn10t -runs 100 -seed 0 -extracted
    habsize pick ppn10t -goal rsnm_3s -max-area 25

    make signoff    build every view and run signoff run signoff/ppn10t.toml
    make sheet      write the datasheet from the last sign-off run
    make test       run the project's Tcl tests

`make signoff` netlists the schematics and testbenches with xschem and draws the layout with Magic before it runs the sign-off. `make benches` writes the testbench decks alone, into `build/benches/`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

`make test` builds the netlists, the layout and the benches, runs the tests of `tests/`, which need no build, and then those of `tests/sim/`, which run ngspice and `signoff sim`, mostly on the schematic (about 120 ngspice runs, three of them the pattern bench on the 8x8 array). The hand figures of `habsize first` are held there against the levels, snm and read_cell benches on the extracted cell, the hold leakage against the sum of the off currents of its device runs, and the droop against its hand calculation on the extracted column. A bench's post script is run through `habsize mc` on the node_x bench, and a failing one must stop the run pool with its folder named. The node_x bench runs again on seed 110012 at tt, the sample that once stopped a 40-sample Monte Carlo, in a copy of the project at the sizes kept with its curves in `tests/fixtures/node_x/`, against those curves, and a two-sample `habsize mc -extracted` runs on its default benches. Each set ends with a line `N passed, N failed`. Failing cases that we keep are named with their reason in the set's `misses.txt` and count as listed misses.

A layout script can also be run alone.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ppn10t.tcl

The column's and the array's scripts, `layout/ppn10t_col16.tcl` and `layout/ppn10t_array8x8.tcl`, read the bitcell's GDS and the abstract that the bitcell's script writes beside it, so `make layout` draws the bitcell first.

## Folders

| Folder | Contents |
|---|---|
| bin/, habsize/ | the tool, one file a command, and the set-up script |
| benches/ | ngspice decks of the device constants |
| sizes/ | one size file for each cell |
| xschem/ | cell schematics and symbols, testbench schematics |
| layout/ | Magic Tcl scripts |
| signoff/ | configurations, the copied limits, the pending list |
| tests/ | Tcl tests and their inputs |
| runs/ | results of habsize runs that the documents cite |
| doc/ | design notes and the design review table |
| build/ | everything generated, not committed |

## State

| File | Contents |
|---|---|
| bin/setup, packages.txt | the set-up of a fresh machine, which `.ci/run` shares, and its Debian packages |
| sizes/ppn10t.param | sizes of the PPN10T cell, whose head names the runs that set them |
| habsize/sizes.tcl | the size reader, which checks each size against the kit's and the project's smallest W and L, rounds new sizes to the grid and writes size files |
| bin/habsize, habsize/first.tcl | `habsize` and its first command, hand sizing from one device run per type |
| benches/ppn10t_*.spice | device constants of the three device types at the cell's sizes |
| xschem/levels_tb.sch, xschem/read_cell_tb.sch | node levels, read current and RBL capacitance of the cell, and a read of '0' on a bench RBL load, for the hand figures |
| doc/sizing.md | the hand equations, the sizes they give and their comparison with simulation |
| runs/first.md, runs/ppn10t/first.txt | hand sizing runs, and the inputs and results of the last `habsize first` |
| xschem/ppn10t.sch | PPN10T bitcell schematic |
| layout/ppn10t.tcl | PPN10T bitcell layout in Magic Tcl |
| habsize/snm.tcl | the rotated-square SNM routine, also the snm bench's post script |
| xschem/snm_tb.sch | snm testbench: hold, read and write butterflies at 1.2, 0.9 and 0.6 V |
| xschem/snm_check_tb.sch | second method for hold SNM, solved on the rotated axis in ngspice |
| signoff/ppn10t.toml | sign-off configuration of the PPN10T cell |
| habsize/snm_open.tcl | noise-source SNM, the snm_open bench's figures |
| habsize/variant.tcl | bench-only variants of the cell netlist (loop opened, other PX gates) and their runs |
| habsize/hand.tcl | square-law hand estimate of the write trip, the hand bench, and the model write butterfly of the weak write access study |
| habsize/node_x.tcl | hold SNM of the PX gate readings, the node_x bench's post script |
| habsize/compare.tcl | figures and curves of two runs side by side, for the tests |
| xschem/snm_open_tb.sch | both SNM methods on the schematic with its loop opened |
| xschem/write_trip_tb.sch | write trip: WBL swept down until Q flips |
| xschem/node_x_tb.sch, xschem/write_read_tb.sch | PX gate study: node X, hold SNM, a write of '1' read 1 ns later |
| doc/ppn10t.md | design notes of the PPN10T cell, with the SNM definitions, the second method, the PX gate and node X studies, the write trip, the weak write access study, the hold leakage, the column, the array and the crossings study |
| runs/snm.md | snm runs on the extracted cell, and the comparison of the two SNM methods |
| runs/write_trip.md, runs/px_gate.md | write trip and PX gate study runs |
| habsize/sweep.tcl, habsize/mc.tcl | `habsize sweep` and `habsize mc` |
| habsize/config.tcl, habsize/models.tcl, habsize/pool.tcl, habsize/run.tcl, habsize/table.tcl | the sign-off configuration's corners, benches and rows, the trimmed model cache, the run pool, run decks and their figures, and result tables |
| layout/area.py | bounding box of a GDS by KLayout, the sweep's area |
| runs/ppn10t/sweep-N.csv, runs/ppn10t/mc-N.csv | sweeps and Monte Carlo runs, each with its `.md` |
| runs/mc.md, runs/mc-speed.md, runs/mc_speed.sh | the Monte Carlo against the sign-off, and the speed benchmark with its script |
| layout/ppn10t_col16.tcl | the 16-cell column in Magic Tcl, placing the bitcell's GDS with a dummy row above and below |
| layout/rules.tcl | the kit's rules and the drawing procs that both layout scripts read |
| xschem/ppn10t_col16.tcl, xschem/ppn10t_col16.spice, xschem/ppn10t_col16.sym | the column's schematic netlist and symbol, and the script that types them out |
| xschem/read_tb.sch, xschem/droop_tb.sch | read delay and read-'1' droop on the column, each writing and checking its states |
| xschem/stack_tb.sch | read stack currents, RM levels and the charge of a read of '1', for the droop hand check |
| runs/column.md, runs/column_table.tcl | column runs, and the script of their read and droop tables |
| habsize/pick.tcl | `habsize pick`, the choice of sizes from the last sweep and Monte Carlo |
| runs/ppn10t/pick-N.txt, runs/pick.md, runs/pick_table.tcl | pick records, the pick runs with the check of its estimate, and the script of that check |
| xschem/symbol.tcl | the file writer and box symbol that the column's and the array's scripts share |
| layout/ppn10t_array8x8.tcl | the 8x8 array in Magic Tcl, placing the bitcell's GDS in a ring of dummies |
| xschem/ppn10t_array8x8.tcl, xschem/ppn10t_array8x8.spice, xschem/ppn10t_array8x8.sym | the array's schematic netlist and symbol, and the script that types them out |
| xschem/pattern_tb.tcl, xschem/pattern_tb.sch | the pattern testbench of the array and the script that types it out |
| habsize/sheet.tcl, habsize/plot.tcl, habsize/render.py | `habsize sheet`, its gnuplot plots and the picture of the layout by KLayout |
| doc/datasheet/ppn10t.md, doc/datasheet/ppn10t/ | the datasheet and its plots, generated by `habsize sheet` |
| tests/cases/sheet/ | the sheet's fixture project, with `make_fixture.tcl`, which writes its report and values from `samples.txt` |
| runs/array.md, runs/pattern.md, runs/pattern_timing.tcl | array and pattern bench runs, and the script of the read and write times |
| doc/pattern_cycle.tcl, doc/pattern_cycle.svg | one cycle of the pattern bench, the plot and its generator |
| tests/faults/*.patch | the planted faults of `signoff/ppn10t.toml` |
| xschem/leak_tb.sch, habsize/leak.tcl | hold leakage of both written states, and the post script that checks them and gives the larger, with the hand sum of off currents |
| runs/leak.md | leak bench runs and the hand check |
| runs/ppn10t/studies/ | the studies' sweeps and tables, apart from the sweep and Monte Carlo that pick and the sheet read |
| runs/node_x.md, runs/node_x_table.tcl | node X trend study runs, and the script of their tables |
| runs/crossings.md, runs/crossings_table.tcl | crossings study runs, and the script that collects their figures and writes their table |

The 6T cell and its column, and the periphery and 16x16 arrays of the release are not built yet. Each of them stands in `signoff/pending`, as does the weak write access fault, which the wsnm_nominal row does not catch. The weak write access study of `doc/ppn10t.md` finds it out of reach of this cell without weakening its write.
