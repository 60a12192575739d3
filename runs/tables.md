# Device tables: speed and comparison with ngspice

## Speed

The tables hold 18 drain voltages since commit a1daeb3, twice the 9 of the first grid. `bin/kaypixelsizer sweep --jobs 2 --out DIR`, pinned to two cores, was timed on 23 Dec 2026 on this project's development machine (8 cores, AMD EPYC) as five whole-process runs after one warm-up.

| grid | command | cores | wall time, median (min to max) | CPU time, median |
|---|---|---|---|---|
| 18 drain voltages, commit a1daeb3 | `bin/kaypixelsizer sweep --jobs 2 --out DIR` | 2 | 20.8 s (20.5 to 22.6) | 39.7 s |
| 9 drain voltages, earlier commit | the same | 2 | 10.7 s (10.3 to 11.3) | 20.3 s |

The 9-point figure was taken on 23 Dec 2026 on the development machine of that session (8 cores, Intel Xeon at 2.6 GHz), from the commit that first made the tables. Both stay inside the 30 s target. With 8 jobs the 9-point tables took 7.6 s, because the conversions run one at a time in the sweeping process.

Each table now ends with the CRC-32 of its text. The sizer reads a table whose checksum matches in about 0.1 s, against about 0.55 s per 9-point table when every field was checked on each read (runs/pixel_amp_sizing.md).

## Random-point score

`bin/kaypixelsizer score --seed S --run DIR` compares the lookup at 240 random off-grid points of a fixed seed with ngspice operating points, each point with its own 5 um device (doc/kaypixelsizer.rst). Errors are table / ngspice - 1. The classes follow the ngspice vdsat: saturated with VDS at least vdsat + 50 mV, edge within 50 mV below that, triode below. The runs were made on 23 Dec 2026.

- Before: the lookup of commit b375899, which interpolated gm/gds as a ratio, on the 9-point tables, with sizer/score.tcl of commit a1daeb3 beside it.
- After: commit a1daeb3, with gm/gds formed from gm/ID, ID/W and gds/W and the 18-point tables.

| seed | class | points | gm/gds within 10 %, before | after | worst gm/gds, before | after |
|---|---|---|---|---|---|---|
| 7919 | saturated | 172 | 164 | 172 | +41.9 % | -6.6 % |
| 7919 | edge | 13 | 8 | 13 | +79.0 % | -4.7 % |
| 7919 | triode | 55 | 35 | 51 | +54.3 % | -23.4 % |
| 104729 | saturated | 167 | 161 | 167 | +39.0 % | -6.1 % |
| 104729 | edge | 14 | 10 | 13 | +52.4 % | -14.2 % |
| 104729 | triode | 59 | 43 | 52 | +52.1 % | -24.1 % |
| 15485863 | saturated | 157 | 151 | 157 | +62.4 % | -5.8 % |
| 15485863 | edge | 24 | 17 | 22 | +61.5 % | -12.7 % |
| 15485863 | triode | 59 | 37 | 52 | +71.1 % | -26.5 % |

The grid and the form were chosen by reading the scores of seeds 7919 and 104729 and the eleven points of tests/cases/score_subset.tsv against tables cut from a sweep of 25 drain voltages. Interpolating gm/gds in log, or forming it from parts, on the 9-point tables kept 148 of 172 saturated points of seed 7919 within 10 %, fewer than the ratio did, so the drain axis had to be denser. 16 points left the review's NMOS point (ss 27 °C, L 6.74 um, VGS 0.57 V, VDS 0.379 V, VSB 0.011 V) at -12.2 %. Adding 0.35 and 0.45 V brought it to -3.6 %. Seed 15485863 was run once, after the choice.

Over the three seeds after the change, gm/ID stays within 2.9 % and vdsat within 1.9 % everywhere. One saturated point misses ID/W by more than 10 %, as it did before: PMOS ff -40 °C, L 0.16 um, VGS 0.264 V, VDS 1.011 V, VSB 0.278 V (+15.4 %, seed 104729), near threshold at the shortest lengths. In triode 4 to 7 points per seed miss ID/W by up to 27 %, all at VDS of 42 mV or less, between the first two drain voltages, as before. The remaining gm/gds misses are at the edge and in triode below VDS = 0.1 V, where gds is large and the sizer does not bias a device. The lists of points outside 10 % are printed by each run. The commands were:

```
bin/kaypixelsizer score --seed 7919 --run /tmp/kp/s16/after_7919
bin/kaypixelsizer score --seed 104729 --run /tmp/kp/s16/after_104729
bin/kaypixelsizer score --seed 15485863 --run /tmp/kp/s16/after_15485863
```

Each took about 13 s with two ngspice jobs. The subset of eleven points (the review's two among them) runs in every unit run in tests/score.test, which holds gm/ID and ID/W within 5 % and gm/gds within 10 % at its saturated points.

At the bias that the sizer predicts for MCAS1 (PMOS tt 27 °C, L 0.35 um, VGS 0.4808 V, VDS 0.4911 V, VSB 0.2264 V) the lookup gives gm/gds 74.70 against 74.46 from ngspice, and 79.39 against 78.86 at the simulated VGS of 0.4709 V. The prediction check's miss on MCAS1's gds (signoff/pending) therefore lies in the operating point and not in the table.

## Comparison with single-device ngspice runs

tests/tables.test runs ngspice on one device at one point and compares each figure with the table. The figures below are the ones the tests printed in CI run ci10, on the tables of 9 drain voltages. CI run ci27, on the tables of 18 drain voltages with gm/gds formed from its parts, printed the same figures but gm/gds at the first point, 24.3228 against 24.3088 (0.06 %). The tolerances are those of the tests.

| device and point | figure | table | ngspice | difference | tolerance |
|---|---|---|---|---|---|
| NMOS 5/0.5 um, tt 27 °C, VGS 0.45 V, VDS 0.6 V, VSB 0.4 V | gm/ID | 11.1944 S/A | 11.1788 S/A | 0.14 % | 1 % |
| | gm/gds | 24.3023 | 24.3088 | 0.03 % | 2 % |
| | ID/W | 7.27796 uA/um | 7.29486 uA/um | 0.23 % | 2 % |
| | vth | 0.3145 V | 0.3145 V | under 0.1 mV | 2 mV |
| | vdsat | 0.1670 V | 0.1670 V | under 0.1 mV | 2 mV |
| | ig/W, from the current of the gate source | 0.642192 pA/um | 0.639316 pA/um | 0.45 % | 3 % |
| | VGS from the inverse lookup of the simulated gm/ID | 0.4503 V | 0.4500 V | 0.3 mV | 3 mV |
| PMOS 5/0.35 um, ss 125 °C, VSG 0.55 V, VSD 0.3 V, VBS 0.2 V | gm/ID | 9.48839 S/A | 9.47903 S/A | 0.10 % | 1 % |
| | ID/W | 2.44694 uA/um | 2.45127 uA/um | 0.18 % | 2 % |
| | ig/W | 0.429876 pA/um | 0.429168 pA/um | 0.17 % | 3 % |
| | VGS from the inverse lookup | 0.5503 V | 0.5500 V | 0.3 mV | 3 mV |
| NMOS 5/0.4 um (between grid lengths), ff -40 °C, VGS 0.5 V, VDS 0.45 V | gm/ID | 8.7268 S/A | 8.68709 S/A | 0.46 % | 2 % |
| | ID/W | 25.5561 uA/um | 25.9369 uA/um | 1.47 % | 4 % |
| NMOS 5/0.5 um, tt 27 °C, VGS 0.6 V, VDS 0.6 V, 1 MHz .ac at the gate | gate capacitance | 23.4363 fF | 23.4364 fF | 0.00 % | 2 % |

The gate current of the PMOS leaves its gate and the gate source takes it in, and the NMOS gate takes current from its source, so the ig/W rows also check the sign convention of the table. The operating-point cgg alone gives 17.25 fF for the .ac point, 26.4 % below the .ac figure, because it leaves out the overlap capacitances cgsol and cgdol. The table holds the sum of the three.

### Width

The table is drawn at 5 um. Three narrower NMOS devices at L = 0.5 um, tt 27 °C, VGS 0.45 V, VDS 0.6 V and VSB 0.4 V were compared at their own gm/ID: the test finds the table's VGS for the simulated gm/ID and reads ID/W there.

| width | table ID/W | ngspice ID/W | difference | tolerance |
|---|---|---|---|---|
| 0.15 um | 6.5491 uA/um | 6.95801 uA/um | 5.88 % | 10 % |
| 0.5 um | 5.61794 uA/um | 5.30909 uA/um | 5.82 % | 10 % |
| 2 um | 6.16345 uA/um | 5.96433 uA/um | 3.34 % | 10 % |

At the fixed VGS of 0.45 V instead, the 0.5 um device carries 5.31 uA/um against the table's 7.28 uA/um, 27 % less. That figure comes from an ngspice .op of the same four devices run outside the tests on 23 Dec 2026, not from CI.

### PMOS gm/gds

The test pmos-gm-gds-sign holds gm/gds of every PMOS row with VGS of 0.2 V or more to be positive, and it passes on all nine PMOS tables. Below 0.2 V the off-state leakage makes gm/gds negative: a count over the nine PMOS tables, run outside the tests on 23 Dec 2026, found 3 to 1,494 such rows per table, all at VGS of 0.18 V or less, and none at ff 125 °C. The test pmos-gm-gds-rises-with-length holds gm/gds to rise with L in every series of the twelve lengths at VGS of 0.4 V or more where each length is saturated by 50 mV. On the tables of 9 drain voltages it missed in 9 of the 6,120 such series. On the tables of 18 drain voltages (CI run ci27) it misses in 19 of 15,324, all between L = 3 um and 8 um near threshold with a body bias of 0.4 V or 0.6 V (18 at ss 125 °C, 1 at ss -40 °C), and stays in as a listed miss in tests/misses.txt. The row counts of negative gm/gds above were taken on the tables of 9 drain voltages.

### Planted fault

A copy of the lookup with tests/faults/swapped_columns.patch applied, which reads the gm/ID column for gm/gds and the reverse, gives 24.3023 for gm/ID at the first NMOS point above, 117 % away from ngspice's 11.1788, so the comparison catches it (test fault-swapped-columns, CI runs ci10 and ci27).
