Design review faults
====================

The faults R1 to R7 were found before design work began, R8 to R11 in the first snm runs on the extracted cell and a later review of the write definition, R12 in the device runs of ``habsize first``, and R18 in the first droop runs on the extracted column. R1 to R11 are described in full in "Design review of the architecture", and R12, R18 and R30 only here. R13 to R17 of that document concern the datasheet, the studies and the 16x16 release, and join this table with the parts that they cover, so far R15 with the weak write access study, R16 with ``habsize sheet`` and R17 with ``habsize pick`` and the studies. R24 and R27 came from a review that ran signoff's drc on the sweep's drawings, R25 from one that ran the README's commands, and R30 from the sign-off of a droop row at sf. We keep each here with its fix and with the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 28 20

   * - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1. The weak write access fault cannot fail WSNM
     - high
     - With PG cut to 0.42/0.70 um and PX gated by its own output, WSNM stayed at 449 to 476 mV at the five corners. The mean-3σ over 40 sf samples was still 389 to 440 mV against 150 mV.
     - The entry aims at ``spec:wsnm_nominal`` with ``make netlists layout`` as its build, and the figure is measured again with PX gated by VSS. If the fault is still not caught, its miss is listed with the figure and no size is changed.
     - The snm bench and the weak_write_access entry of the faults check in ``signoff run``. With PX gated by VSS and the present write definition, the fault still leaves WSNM at 422 to 476 mV at the five corners against 150 mV at the starting sizes (run s5 of ``runs/snm.md``), at 460 to 494 mV at the sizes of ``habsize first``, where the patch only doubles the length of PG (run s7), and at 399 to 460 mV at the sizes of ``habsize pick`` (run pk4 of ``runs/pick.md``), so ``spec:wsnm_nominal`` stays met and the fault is not caught. The miss is listed as ``ppn10t:faults:weak_write_access`` in ``signoff/pending``. The weak write access study (R15) finds the PG length at which the figure would reach 150 mV.
   * - R2. A written '1' is restored only in subthreshold
     - high
     - With PX gated by its own output at sf, Q was 0.70 V when WL fell and 0.96 V after 50 ns. A read 1 ns after the write drooped RBL by 66 mV in 10 ns.
     - PX is gated by VSS, which keeps XL at 0.23 V in a held '1' and raises HSNM at sf from 308 to 482 mV. The pattern bench reads each row in the cycle after it is written.
     - The PX gate study of ``doc/ppn10t.md`` on the node_x and write_read benches (runs p1 and p2 of ``runs/px_gate.md``). With PX gated by VSS, Q is 1.18 V when WL falls at sf and a read 1 ns after the write droops RBL by 30 mV in 10 ns, against 0.73 V and 81 mV with PX gated by its own output. The pattern row reads each row of the extracted 8x8 array in the cycle after its write, with RWL rising 1.25 ns after that row's WL has fallen and while the next row is written, and ``signoff run`` finds 0 wrong bits at the five corners at 1.2 V (run a2 of ``runs/array.md``). The pattern bench is described in ``doc/ppn10t.md``. The crossings study runs write_read at the five corners and at 27 and 85 °C, where a read 1 ns after the write droops RBL by 16.7 to 24.3 mV (run cr4 of ``runs/crossings.md``). The row rbl_droop_sf runs the droop bench, which reads row 15 1.9 ns after writing it, at sf, 27 and 85 °C, over 40 samples (R30).
   * - R3. The write butterfly has no flip point
     - high
     - At tt in write mode even 1.0 V of DC noise at both inverter inputs does not bring the old state back. A rotated square at the end of the forced curve reports about 513 mV that no gap supports.
     - WSNM is defined once in the design notes as the smallest separation across the gap along the 45-degree lines that meet both curves, and the routine fails where no such line exists. The 10 mV agreement gates hsnm and rsnm, and a wsnm without a flip is a listed miss with its figures.
     - The test ``snm-write-gap`` of ``tests/snm.test`` on the worked example of ``doc/ppn10t.md``. The definition that this fix gave left no figure at fs on the extracted cell (run s1 of ``runs/snm.md``) and was replaced under R8 and R9. ``tests/sim/snm_methods.test`` runs the snm_open bench at five corners, nominal and samples 1 to 10: hsnm and rsnm agree within 0.7 mV, and the five wsnm comparisons, where no noise up to 1.2 V brings the old state back, are listed misses with their figures (run m1 of ``runs/snm.md``). A write figure that does not rest on the butterfly comes from the write_trip bench: ``signoff run`` prints vtrip at 1.2 V and 0.9 V on the extracted cell in the unbounded rows ``write_trip`` and ``write_trip_0v9``, 366.68 to 508.63 mV at 1.2 V over the five corners (run t1 of ``runs/write_trip.md``).
   * - R4. A droop figure of VDD minus RBL goes negative
     - medium
     - At ff and 85 °C the RWL edge lifts RBL by 10.6 mV. With 0.1 fF of RWL to RBL coupling RBL ends 5 to 15 mV above VDD, and the sign changes between samples.
     - Droop is RBL when RWL reaches VDD minus RBL 10 ns after RWL crossed VDD/2. It is compared with a hand calculation from the cells' leakage.
     - The droop bench on the extracted 16-cell column measures from RWL15 reaching VDD, and ``signoff run`` judges rbl_droop at ff and 85 °C over 40 samples: 23.43 to 31.13 mV against 50 mV, all positive, with the RWL edge lifting RBL by 10.2 mV before the window (runs c1, c2 and c5 of ``runs/column.md``). The bench lists droop and droop_0v9 in ``as_printed``. ``droop-hand-charge`` of ``tests/sim/droop.test`` holds the figure within 35% of a hand calculation, 23.2 against 26.6 mV (run c3). A hand calculation from the cells' leakage alone gives 0.08 mV and misses the mechanism, which is R18.
   * - R5. An ``.ic`` on a node that does not resolve is ignored
     - medium
     - ngspice 45 only warns about ``.ic v(xdut.x3.q)=1.2`` on a missing node and runs on. A misnamed probe leaves the 15 neighbours in any state, and a droop bench then reads low and passes.
     - The read and droop benches set the column's states with write phases of their own, and fail when a state that they measure is wrong.
     - ``tests/sim/bench_states.test``: the read and droop decks with a Q or QB probe under a name that does not resolve, with the write data swapped so that every row holds the other state, and with a row's last write left out, all fail in ``signoff sim``, and the deck as built passes. Each row's last write flips it, so a write that does not happen is found even where the operating point had put the row in the right state. The column names each row's Q and QB in its top cell, so that the open_rbl_contact fault, which fails LVS, is judged by its read (runs c1 and c5 of ``runs/column.md``).
   * - R6. CI copied the lock
     - medium
     - ``.ci/run`` copied the lock just before ``signoff run``. The copy overwrote the committed limits, so the lock check compared a file with itself.
     - The lock is copied once by command and committed. CI only runs ``signoff run``, whose lock check does the comparing.
     - ``.ci/run`` on a clean clone, which copies nothing from the lock and runs ``signoff run``. Its lock check compares the committed copies with the lock.
   * - R7. The CI budget did not close
     - high
     - The plan needed about 1,980 ngspice processes, each spending 2.6 to 4 s on loading the models. That came to about 10,300 core-seconds, or 86 minutes on 2 cores against 60.
     - The budget is counted in processes. The 0.9 V and 0.6 V figures come from the 1.2 V run, the faults aim at the nominal rows at five processes each, and the pattern run has 16 cycles. The estimate is now about 6,400 core-seconds, or 55 minutes on 2 cores.
     - ``runs/budget.md``, which holds the measured build and check times and CI's own time on 2 cores at each landing: 1153 s with the snm, write_trip, read and droop rows (run b12), where the read and droop rows of the two-phase benches cost 611 and 142 core-seconds (run b10) against the plan's 1,200 and 370. With the 8x8 array and its pattern row as well the whole CI took 1234 s on 2 cores (run b13), within the 60 minutes, so ci:two_core_time has left ``signoff/pending``. The leak and 6T benches and the 16x16 release are not in yet.
   * - R8. A strong write gave no WSNM
     - high
     - On the extracted cell at fs, nominal and all 40 samples, the write access holds Q at 0.04 to 0.09 V over the whole sweep of QB, so the separation across the gap still narrows where the curve Q(QB) ends. The definition of R3 gave no figure there. R8 called fs the corner where the write is strongest, but in this kit fs has the slow NMOS and the fast PMOS, and the write trip is lowest there (the correction to R8). The rail-line figure comes from the fast PMOS lifting curve A away from the held-down Q.
     - WSNM is the side of the smallest square in the gap up to the last line that meets both curves. Where the smallest is on that line, it is the figure and is marked (``wsnm_at_rail = 1``). Every figure of the R3 definition is unchanged.
     - ``snm-write-narrowing`` and ``snm-write-no-gap`` now expect the rail square, ``snm-write-crosses-again`` fails a write whose curves cross again, and ``snm-write-recorded-unchanged`` repeats five figures of the R3 definition on recorded curves of run w1. Run w1 of ``runs/snm.md`` found all 195 figures of the R3 definition unchanged over 410 butterflies of the extracted cell, and a figure for the other 215.
   * - R9. A stronger write made the routine fail
     - high
     - In a square-law model of the cell, the separation rose, narrowed and widened again to the rail with PG at half of PD's strength, and rose all the way with a stronger PG. Reading the gap from the largest square, or failing where there is no neck, turned a 20% stronger PG into a failure.
     - The gap starts at the first local maximum of the separation after the new state, and where there is none the rail square is the figure, marked. The wrong-bench check asks directly that the single crossing lies on the side of the state being written. Each figure of the snm bench fails on its own.
     - ``snm-write-model-growing-pg`` of ``tests/snm.test`` on model curves with PG scaled 1, 1.2, 2 and 6 times, whose figure never falls or fails. ``snm-write-wrong-side`` and ``snm-write-crossing-high`` for the side check, ``snm-bench-missing-file`` and ``snm-bench-cut-short`` for figures that fail alone.
   * - R10. A curve file that ends early gave a passing figure
     - high
     - A model cell whose write fails, with its Q(QB) file starting at QB = 0.40 V as an aborted sweep would leave it, still narrowed at the file's end and gave a passing rail square. With a gap below 150 mV, a file starting at 0.20 V gave a figure above it.
     - A curve file whose forced axis does not run from 0 to VDD within half a step, with no missing points, is broken, and the routine fails on it. The snm bench stops when its run does not start at 1.2 V, since its curve files are named by supply.
     - ``snm-write-model-cut-short`` on both cut-short model files, the ``snm-file-start-*``, ``snm-file-end-*``, ``snm-file-point-missing`` and ``snm-file-step-*`` cases just inside and past each limit, and ``snm-bench-supply-0v9`` of ``tests/sim/snm_supply.test``, which starts the snm bench at 0.9 V with ``signoff sim --at vdd=0.9`` and requires the run to fail.
   * - R11. The rail-bounded square reads high
     - low
     - In three model shapes whose separation still narrows at the rail, noise sources flip the cell 8 to 10 mV below the rail square, because noise pushes the inputs past the rail where the curves keep closing.
     - The design notes call a marked figure an upper bound and give the count of marked samples. The snm_open comparison gets a rail-bounded case, a listed miss if the two methods are more than 10 mV apart.
     - ``snm-methods-wsnm-fs`` of ``tests/sim/snm_methods.test`` is the rail-bounded case: the square is on the rail line in 11 of 11 runs at fs at the sizes of ``habsize first``, in 6 of 11 at the picked sizes (run pk5 of ``runs/pick.md``), and in 11 of 11 at the committed ones. No noise up to 1.2 V brings the old state back there, so it stays a listed miss with its figures (run m2 of ``runs/snm.md``). On the model cell of ``doc/ppn10t.md`` a rail square can read far higher: at PG = 3.0 in 5 mV steps it gives 650.8 mV where a neck that falls between the sweep points holds 502 mV, a listed miss of the unit tests (``snm-write-model-step``). The datasheet, ``doc/datasheet/ppn10t.md``, calls each marked figure an upper bound and counts the marked samples at each corner from the project row wsnm_at_rail: 40 of 40 at fs and none elsewhere at 1.2 V in the sign-off run that it names.
   * - R12. The size reader took widths that the kit cannot simulate
     - medium
     - The reader allowed W down to 0.36 um for nfet_01v8 and pfet_01v8_lvt. Neither has a model bin below 0.42 um, and ngspice stops on such a device with "could not find a valid modelname", so a sweep or a hand sizing could have written a size file that no bench can run.
     - Every device type has the least W of 0.42 um, where the kit has no model below. ``habsize first`` rounds each width up to the 5 nm grid and raises it to that limit.
     - ``sizes-reject-plvt-w-0p41`` and ``sizes-reject-kit-w-0p41`` of ``tests/sizes.test``, and ``first-snap-just-under`` of ``tests/first.test``, where a W of 0.4149 um is raised to 0.42 um.
   * - R15. No release can pass while the weak write access fault is not caught
     - high
     - Under ``signoff run --release`` only a specification row recorded as out of reach may stand open, never a planted fault, and weak_write_access leaves wsnm_nominal at 399 to 475 mV. A binding nominal wsnm_0v9 row would not catch it either (201 to 401 mV).
     - No release is cut while the fault stands. A study finds the PG strength at which WSNM falls to 150 mV, by the square-law model and by a length sweep, as the third recorded attempt, and the pending row states the analysis. No size is changed to make the fault catchable.
     - The weak write access study of ``doc/ppn10t.md`` (runs s8 to s13 of ``runs/snm.md``, with s5 and s7 the third recorded attempt). The length sweep on the schematic at sf and fs reaches 150 mV at PG 0.42/1.37 um at fs and 0.42/2.28 um at sf, and the extracted cell at 0.42/1.30 and 0.42/2.20 um, 3.7 times the committed length at fs where the fault only doubles it. The square-law model (``::habsize::hand::weakest``, tested in ``tests/sim/hand.test``) puts the length at 0.82 um at fs by W/L, 60% of the sweep's, because the device loses strength more slowly than W/L. The fault's pending row says that it is out of reach of this cell without weakening its write, with 399.13 mV at fs as its lowest figure.
   * - R16. The datasheet would report what signoff did not measure
     - medium
     - ``report.json`` holds the verdict, the figures and the sha256 of each input, but no commit and no date, so a sheet would stamp the current commit on another commit's figures. A ``--only`` report would be taken with its faults, DRC and LVS missing. ``values.csv`` holds row figures only, so the rail-bounded samples had no count, and the noise sources, which find no write flip at any corner, would have been offered as evidence for a marked figure.
     - ``habsize sheet`` compares the report's input hashes with the checked-out files, names the commit only when all match and otherwise names each input that differs and marks the table stale. It refuses a report with anything in ``not_run``. The project stretch rows wsnm_at_rail and wsnm_0v9_at_rail (statistic "mean", from the same runs as the wsnm rows) give the share of samples on the rail line, and the sheet prints the same corner's write trip beside it. The noise method's missing write flip stays a listed miss.
     - ``sheet-stale``, ``sheet-stale-missing``, ``sheet-refused-partial`` and the other ``sheet-refused-*`` cases of ``tests/sheet.test``, and ``sheet-rail-second-way``, which counts the marked samples again from each run folder.
   * - R17. A study overwrote what pick and the sheet read
     - medium
     - The node X study as planned runs ``habsize sweep`` and ``habsize mc`` on the schematic at tt and prints vx alone, so it becomes the last sweep and the last Monte Carlo, and a following ``pick -goal rsnm_3s`` finds no rsnm and no binding rows.
     - Studies write under ``runs/CELL/studies/``. ``habsize pick`` names the sweep and Monte Carlo that it read and refuses one that lacks the goal, a binding row of the cell or one of the row's corners. A point that the layout script cannot draw reads "not drawn" and is never chosen.
     - ``pick-sweep-no-row``, ``pick-sweep-no-corner``, ``pick-mc-short``, ``pick-unknown-goal`` and ``pick-not-drawn`` of ``tests/pick.test``, and the head of ``runs/ppn10t/pick-1.txt``, which names sweep-2 and mc-3. The node X, crossings and weak write access studies write under ``runs/ppn10t/studies/``. node_x prints vx and vx0 at 1.2 and 1.0 V from the same run, and its spread is taken at PU 0.42 and PX 0.84 um (runs x1 to x3 of ``runs/node_x.md``). The project row node_x_read1 makes node_x a bench of the bitcell, so that ``habsize sweep`` runs it. write_read is in the crossings (run cr1 of ``runs/crossings.md``). Every grid point of the node X study is drawn, PU 1.26 with PX 2.10 among them, but PU 0.42 with PX 0.42 breaks met1.2 at the QB strap (run x4). Since R24 the sweep marks such a point not clean and the pick does not rank it.
   * - R18. The read-'1' droop is charge sharing, not leakage
     - medium
     - At ff and 85 °C with nominal devices, RBL of the extracted column falls 26.6 mV in the 10 ns after RWL15 reaches VDD, where R4 and R13 expected about 0.4 mV from leakage (0.74 nA on 17 fF). The 15 unaccessed stacks leak 8.1 pA each, 0.08 mV in all. In the accessed cell holding '1', RD keeps RM near ground while RA is off; when RA turns on, RM climbs to 0.75 V and takes its charge from RBL.
     - None to the cell: the worst of 40 samples is 29.76 mV against 50 mV at the committed sizes (run ds12 of ``runs/droop_sf.md``). The droop's hand calculation counts the charge that one accessed cell draws from an RBL held at VDD (357 aC at the committed sizes) with the leakage, over the column's RBL capacitance. A sense stage judged on its read-'1' margin over a cycle has to count this drop rather than the leakage.
     - ``droop-hand-charge`` and ``droop-hand-leakage`` of ``tests/sim/droop.test`` (runs c3 and c6 of ``runs/column.md``), the stack bench ``xschem/stack_tb.sch``, and RM's waveform in run c2.
   * - R24. The sweep took areas from layouts that break the design rules, and the pick ranked them
     - high
     - Of the 30 points of the README's grid, the 20 with lpu at 0.50 or 0.65 fail li.5 at the left input's poly contact, 18 of them under 25 um², and six of the ten best points of ``runs/ppn10t/pick-1.txt`` are among them. PU 0.42 with PX 0.42 or 0.63 fails met1.2 at the QB strap.
     - ``habsize sweep`` runs signoff's drc on each drawn point in its own folder, beside the benches, and writes the verdict after the area, with the rules broken in its ``.md``. A verdict that can't be had stops the sweep. ``habsize pick`` ranks only clean points, names the others in its record, and refuses a table without verdicts. The sheet's sweep map crosses the points that are not clean.
     - ``sweep-drc-*`` of ``tests/sweep.test`` on signoff's reports in ``tests/fixtures/drc``, ``pick-not-clean-*`` and ``pick-drc-*`` of ``tests/pick.test``, ``sheet-map-*`` of ``tests/sheet.test`` and ``plot-map-marked`` of ``tests/plot.test``. ``sweep-drc-li5`` of ``tests/sim/sweep.test`` sweeps lpu 0.35 and 0.50 and finds them clean and not clean. Run pk7 of ``runs/pick.md``: the README's grid again, 10 of 30 points clean, and the pick chose point 25 again, so the committed sizes stand.
   * - R27. Clean corners of a size range do not make its interior clean
     - high
     - At lpu 0.35 and PX 0.64 um the QB strap's pad clears its neighbours by 0.140 and 0.20 um at PU 0.42 and 0.84, but by 0.132 to 0.136 um at PU 0.46 to 0.53, under met1.2's 0.14 um.
     - Every drawn point of a sweep is judged by drc, as for R24, so no range is taken as clean from its corners.
     - ``sweep-drc-met1`` of ``tests/sim/sweep.test``: PU 0.50 with PX 0.64 is not clean, m1.2 in KLayout and met1.2 in Magic, 4 markers each. The layout script still draws such sizes; a declared range for it is the fix of R29 in "Design review of the architecture".
   * - R25. A long Monte Carlo stopped on a curve rise inside the solver's tolerance
     - high
     - ``habsize mc ppn10t -runs 40 -seed 11`` stopped on tt seed 110012, whose node_x output reading rose 139 uV at its second point against the 0.1 mV that the curve check allowed, while the curve decks kept ngspice's default reltol of 1e-3. sf seed 110003 rose 757 uV at its eighth point. Every plain ``habsize mc`` ran node_x and leak, which judge no row over samples.
     - The snm, snm_open and node_x decks set reltol 1e-5 and vntol 1e-6, and the curve check refuses a point more than 2·(reltol·|V| + vntol) above the lowest point before it (``doc/ppn10t.md``). ``habsize mc`` runs by default the benches of the rows judged over samples; node_x, leak and write_trip run under mismatch only when ``-benches`` names them.
     - Study c1 of ``runs/mc.md``: the rise is the solver's error, gone at reltol 1e-4 and below. The fixture tests ``node_x-fixture-*`` of ``tests/node_x.test`` on the kept curves, and ``snm-file-rising-*`` and ``snm-deck-tolerances`` of ``tests/snm.test``. ``tests/sim/mc_curves.test`` runs node_x on seed 110012 against the fixture and a two-sample extracted ``habsize mc`` on the default benches. Runs mc-5 (``habsize mc ppn10t -runs 40 -seed 11``, 200 runs), mc-6 (``-runs 200 -seed 11 -benches node_x``, 1,000 runs) and mc-7 (500 extracted samples of snm and node_x at five corners, 5,000 runs) of ``runs/mc.md`` ran with no failed run. Every kept folder of mc-6 and mc-7 passes the present check again, and the largest rise in them is 0.12 of what it allows.
   * - R30. A read of '1' just after its write drooped past 50 mV at sf
     - high
     - 361.87 mV, worst of 40 samples (run ds1 of ``runs/droop_sf.md``).
     - RD 0.42/0.50, PX 1.65, PD 0.42 um.
     - rbl_droop_sf, 43.95 mV (run ds12).
