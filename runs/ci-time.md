# CI time

All times were taken from 22 to 25 Dec 2026 on this project's development machine (8 cores), from fresh clones of main with an empty HOME.

## One extracted selfbias run

The tt run folder of `signoff sim signoff/pixel_amp.toml selfbias --corner tt --samples 0` gave the extracted netlist (Magic extraction with resistance and capacitance, 276 parasitic elements) and the header. The bench was then run alone with the same environment:

```
PDK=ihp-sg13g2 SPICE_USERINIT_DIR=<run>/spice SIGNOFF_DIR=<copy> SIGNOFF_HEADER=<copy>/header.spice \
SIGNOFF_NETLIST=<copy>/cells.spice /usr/bin/time -f "wall %e s" tclsh benches/selfbias.tcl
```

It took 1.93 s of wall time, ngspice and the Tcl reading of the table together. The ac bench took 1.44 s the same way before the step reading was added, and about 3.4 s with it.

## Whole CI run

```
git clone /work/main /tmp/kp/ci9 && cd /tmp/kp/ci9
time env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run
```

| run | cores | wall time | of which `make test` |
|---|---|---|---|
| ci92, commit "Second reading: the ac bench's comment leaves the figures to the record ..." (26 Dec), in a clone at the path that the project's CI prints, with the lock beside it | 8 (taskset -c 0-7) | not timed apart | 775 s, of which 488 s for the spec rows and 128 s for the five faults |
| ci91, the same commit, with the lock beside the clone | 2 (taskset -c 0,1) | not timed apart | 2041 s, of which 1700 s for the spec rows and 143 s for the five faults |
| ci90, the same commit | 2 (taskset -c 0,1) | not timed apart | 1924 s, of which 1569 s for the spec rows and 153 s for the five faults |
| ci89, commit "Record of the ac bench's frame tolerance ..." (26 Dec), with the ac bench's frame at reltol 1e-5 | 2 (taskset -c 0,1) | not timed apart | 1865 s, of which 1558 s for the spec rows and 138 s for the five faults |
| ci79, commit "The MIM rows with MSW1 at 0.25 um ..." (25 Dec), with MSW1 at 0.15/0.25 um and the three MIM rows | 2 (taskset -c 0,1) | 31 min 38 s | 1898 s, of which 1504 s for the spec rows and 153 s for the five faults |
| ci70, commit "Corners ff_typ, ff_wcs and ss_bcs put the MIM plates against the transistors ..." (25 Dec), with the three MIM corners and their rows | 2 (taskset -c 0,1) | 33 min 41 s | 2022 s, of which 1629 s for the spec rows and 174 s for the five faults |
| ci65, commit "The ac bench's comment and the record of the trials say what was run ..." (24 Dec), with the sweeps' operating points and the step run of the ac bench at reltol 1e-3 | 2 (taskset -c 0,1) | 30 min 19 s | 1819 s, of which 1490 s for the spec rows and 96 s for the five faults |
| ci61, commit "ac bench: the sweeps' .op echoes are named loop and held ..." (24 Dec), with the twelve runs of gain_vtim_shared (3, 8 and 32 cells, two of them simulated and the rest copies) | 2 (taskset -c 0,1) | 27 min 40 s | 1660 s, of which 1328 s for the spec rows and 92 s for the five faults |
| ci56, commit "pixel_amp holds the gain and charge rows at 125 C on every process ..." (24 Dec), with the four runs of gain_vtim_shared (three cells each) and the kT/C deck run 8 us past each release | 2 (taskset -c 0,1) | 27 min 8 s | 1630 s, of which 1295 s for the spec rows and 92 s for the five faults |
| ci52, commit "Project rows gain_hot, charge_gain_hot, gain_ff_105 and charge_gain_ff_105 ..." (24 Dec), with the seven runs of the hot rows | 2 (taskset -c 0,1) | 21 min 15 s | 1276 s, of which 1000 s for the spec rows and 78 s for the five faults |
| ci51, commit "Records of the transmission-gate hold from CI run ci50 ..." (24 Dec), with the rows gain_ss_cold and charge_gain_ss_cold | 2 (taskset -c 0,1) | 19 min 26 s | 1167 s, of which 878 s for the spec rows and 78 s for the five faults |
| ci50, commit "Stage 1 hold as a transmission gate ..." (24 Dec), failed: the prediction check met a listed row and missed an unlisted one, and the swapped_columns fault could not be planted on a failing command | 2 (taskset -c 0,1) | 20 min 4 s | 1206 s, of which 933 s for the spec rows |
| ci40, commit "kT/C band: a hold that opens after its node's draw ..." (23 Dec), the cell with the delayed hold on the tables with the drawn devices | 2 (taskset -c 0,1) | 17 min 41 s | 1061 s, of which 770 s for the spec rows and 70 s for the five faults |
| ci39, commit "Sizer repairs: gate and off currents as drawn, ..." (23 Dec), failed: at tt mismatch sample 19 MHD1 opened after the VB1 draw and the kT/C band refused it | 2 (taskset -c 0,1) | 17 min 47 s | 1067 s |
| ci35, commit "Sizer: one overshoot reader for the MDIO2 length and its widening ..." (23 Dec), the cell with the delayed hold | 2 (taskset -c 0,1) | about 21 min | 1248 s, of which 889 s for the spec rows and 231 s for the five faults |
| ci33, commit "Selfbias study prototypes of attempts 2 and 3 on the schematic ..." (23 Dec), the paper's cell with gmin 1e-15 | 2 (taskset -c 0,1) | about 5 min 45 s | 342 s |
| ci30, commit "Selfbias study, part 1: the balance step in the sizer ..." (23 Dec) | 2 (taskset -c 0,1) | about 5 min 33 s, from the clone to the last line of the log | 333 s |
| ci27, commit "gm/gds off the grid: formed from gm/ID, ID/W and gds/W ..." (23 Dec) | 2 (taskset -c 0,1) | 5 min 30 s | 330 s |
| ci24, commit "kT/C draw sized from the diode and bias switch of each node, ..." (23 Dec) | 2 (taskset -c 0,1) | 6 min 24 s | 381 s |
| ci21, commit "Testbenches take the kT/C draw from trrandom as the benches do ..." (23 Dec) | 2 (taskset -c 0,1) | 11 min 24 s | 681 s |
| ci20, commit "Spread bench checks the kT/C draws of its 40 samples ..." (23 Dec) | 2 (taskset -c 0,1) | 9 min 1 s | 538 s |
| ci18, commit "Review fixes: the bias frame holds one hold and freeze ..." (23 Dec) | 2 (taskset -c 0,1) | 7 min 38 s | 455 s |
| ci17, commit "CI timing of run ci16; the extracted figures name run ci15" (23 Dec) | 2 (taskset -c 0,1) | 9 min 16 s | 552 s |
| ci16, commit "Run records: CI timing of the sized cell and a layout trial not kept" (23 Dec) | 2 (taskset -c 0,1) | 8 min 9 s | 485 s |
| ci15, commit "Sizer reads open rows from signoff/pending; docs and run records of the sized cell; load_min_length patch on the new sizes" (23 Dec) | 2 (taskset -c 0,1) | 8 min 7 s | 484 s |
| ci14, commit "pixel_amp sized by kaypixelsizer: new sizes, bias lines from the sizes file, VB1 shielded from VB2 in layout" (23 Dec), failed | 2 (taskset -c 0,1) | 7 min 17 s | 434 s |
| ci13, commit "Benches share one start step: clock check, run folder and cell" (23 Dec) | 2 (taskset -c 0,1) | 4 min 49 s | 287 s |
| ci11, commit "Inverse lookup tests with a gm/ID peak inside the branch, picked in both orders" (23 Dec) | 2 (taskset -c 0,1) | 5 min 3 s | 300 s |
| ci10, commit "kaypixelsizer sweep and lookup: device tables for both lv devices at nine corners, reader, interpolation and inverse lookup, with tests against single-device ngspice runs" (23 Dec) | 2 (taskset -c 0,1) | 4 min 53 s | 290 s |
| ci9, commit "One netlist reader: capacitors come from frame::read_cell, and the charge bench sums them" | 2 (taskset -c 0,1) | 5 min 40 s | 337 s |
| ci8, commit "One transient writer for the selfbias, charge and supply benches; wording" | 2 (taskset -c 0,1) | 6 min 42 s | 398 s |
| ci6, commit "Charge bench: incremental gain per electron of each added count, with hand-worked tests" | 2 (taskset -c 0,1) | 6 min 22 s | 380 s |
| ci4, commit "Supply bench runs in signoff through a stretch row; CI timing restated" | 2 (taskset -c 0,1) | 5 min 19 s | 316 s |
| ci3, commit "Supply-step bench; supplies and clock highs stepped together" | 2 (taskset -c 0,1) | 5 min 1 s | 298 s |
| ci2, an earlier commit without the charge bench | 2 (taskset -c 0,1) | 6 min 34 s | 392 s |
| ci, the same earlier commit | 8 | 2 min 25 s | 143 s |

The 2-core runs are the ones that count against the 60 minute limit. Run ci30 ran 668 unit tests with one listed miss, and its values.csv equals ci29's: the study's hold bench is in signoff/pixel_amp.toml for `signoff sim` only, and no row runs it in CI. Run ci21 added the netlisting of the six xschem testbenches and their comparison with the command benches (19 tests, about 20 s); it ran 368 unit tests with one listed miss, signoff spent 240 s on the spec rows and 314 s on the faults, and every signoff figure equals that of ci20. Run ci20 added the noise bench at three corners, the spread bench (40 ac runs at tt, two at a time, about 60 s), the .noise run before every transient bench that sizes its kT/C draw, and the VB-held sweep of the ac bench; it ran 349 unit tests with one listed miss, and signoff spent 198 s on the spec rows and 251 s on the four faults. Run ci15 made the tables, ran 257 unit tests with one listed miss, the prediction check, the sizer (into build/pixel_amp.sizes, which the rebuilt check held equal to the committed file) and the whole signoff run with four faults; it ended SIGNOFF OPEN with every open item on signoff/pending. Other layout runs shared the machine's other six cores during ci15; ci16, on a quiet machine, printed the same figures and took as long, and so did ci17. Run ci18 ran 260 unit tests with one listed miss and the same checks on the sized cell with the corrected headroom step, whose figures doc/pixel_amp.rst gives. Run ci14 failed only because the load_min_length patch still matched an earlier sizes file, so signoff could not plant that fault. Runs ci10, ci11 and ci13 made the 18 device tables and ran the same signoff run as ci9, with 197, 200 and 200 unit tests and one listed miss; every figure that the table tests and the signoff run printed is the same in all three. Runs ci9, ci8 and ci6 ran 116 unit tests and the runs listed below for ci3 plus the three supply runs. Run ci3 ran 110 unit tests, the netlist and layout, and the whole `signoff run signoff/pixel_amp.toml`: DRC, LVS, extraction, 126 selfbias runs (40 samples and the nominal run at each of the three corners, and the three 1.32 V runs of the supply row), 3 ac runs, 3 charge runs, and the faults load_min_length, diode_drain_open and diode_drain_open_lvs. The supply bench was not run there, because no row used it yet; run ci4 adds its three runs through the supply_step stretch row. The ci2 run was slower than ci3 although it did less, and other simulations ran on the machine during ci2, so load moves these figures by a minute or more.

## The plan's CI table, restated

The plan budgets 35 minutes for the pixel_amp signoff run. At about 2 s per extracted selfbias run, the 250 transients of the full plan (with the diode_drain_open rerun) take about 4 minutes of one core, so the measured table is:

| step | time on 2 cores |
|---|---|
| netlist and layout | under 5 s |
| all 18 tables | 89 s (74 s to 96 s over three runs) with the four drawn devices beside each length, 21 s before them with 18 drain voltages and 11 s with the earlier 9 (runs/gate_currents.md, runs/tables.md) |
| unit tests | 34 s on one core (23 Dec, after run ci21), of which the testbench comparison takes about 20 s |
| signoff run, pixel_amp, with the delayed hold | about 14 min in run ci40: 770 s for the spec rows and 70 s for the five faults; about 19 min in run ci35: 889 s for the spec rows and 231 s for the five faults, about four times the 198 s to 240 s that the paper's cell's spec rows took |
| signoff run, pixel_amp, the paper's cell | 7.5 to 9.3 min in runs ci20 and ci21: 198 s to 240 s for the spec rows (selfbias with 40 samples at three corners, ac, charge, noise and supply at three corners, the spread bench's 40 ac runs at tt) and 251 s to 314 s for the four faults |
| the sizer and the prediction check | the sizer 33.8 s on the tables with the drawn devices, without .op decks (median of three pinned to one core, runs/gate_currents.md), and the leakage check 3.3 s; the sizer about 19 s with the hold step and its ngspice .op decks (23 Dec, one run on 8 cores); about 7 s before it: the sizer 4.7 s (56.2 s before commit fe152f4, runs/pixel_amp_sizing.md) and the prediction check 2.1 s, whole-process medians pinned to one core on 23 Dec. The prediction check at the three locked corners takes 9.0 s to 10.3 s over three runs pinned to one core (23 Dec) |
| signoff run, column_mux | not built |
