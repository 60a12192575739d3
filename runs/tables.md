# Device tables: speed and comparison with ngspice

## Speed

All 18 tables were made on 23 Dec 2026 on this project's development machine (8 cores, Intel Xeon at 2.6 GHz), each command five times after one warm-up run, from the commit "kaypixelsizer sweep and lookup: device tables for both lv devices at nine corners, reader, interpolation and inverse lookup, with tests against single-device ngspice runs". The figures are whole-process medians, with the minimum and maximum of the five runs.

| command | cores | wall time, median (min to max) | CPU time, median |
|---|---|---|---|
| `bin/kaypixelsizer sweep --jobs 8 --out DIR` | 8 | 7.6 s (7.4 to 8.6) | 22.0 s |
| `taskset -c 0,1 bin/kaypixelsizer sweep --jobs 2 --out DIR` | 2 | 10.7 s (10.3 to 11.3) | 20.3 s |
| `bin/kaypixelsizer sweep --jobs 2 --out DIR` | 8 | 10.7 s (10.6 to 11.4) | 20.4 s |

The 2-core run stays inside the 30 s target. One table splits as follows, each timed alone on one core in the same way:

| step | wall time, median |
|---|---|
| `ngspice -b deck.spice` in the table's run folder, with OMP_NUM_THREADS=1 | 0.67 s |
| `sweep::convert` of the same sweep data in a fresh tclsh, startup included | 0.36 s |

The Tcl side costs about half of the simulation. With 8 jobs the conversions, which run one at a time in the sweeping process, set the wall time, so more cores gain little.

In CI run ci10 (a fresh clone of the commit above, `taskset -c 0,1 bash .ci/run` with an empty HOME) `make tables` ran with `--jobs 2`, as `nproc` gave 2, and the whole run took 4 min 53 s (runs/ci-time.md).

## Comparison with single-device ngspice runs

tests/tables.test runs ngspice on one device at one point and compares each figure with the table. The figures below are the ones the tests printed in CI run ci10. The tolerances are those of the tests.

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

The test pmos-gm-gds-sign holds gm/gds of every PMOS row with VGS of 0.2 V or more to be positive, and it passes on all nine PMOS tables. Below 0.2 V the off-state leakage makes gm/gds negative: a count over the nine PMOS tables, run outside the tests on 23 Dec 2026, found 3 to 1,494 such rows per table, all at VGS of 0.18 V or less, and none at ff 125 °C. The test pmos-gm-gds-rises-with-length holds gm/gds to rise with L in every series of the twelve lengths at VGS of 0.4 V or more where each length is saturated by 50 mV. It misses in 9 of the 6,120 such series, all between L = 5 um and 8 um near threshold with a body bias of 0.4 V or 0.6 V (8 at ss 125 °C, 1 at ss -40 °C), and stays in as a listed miss in tests/misses.txt.

### Planted fault

A copy of the reader with tests/faults/swapped_columns.patch applied gives 24.3023 for gm/ID at the first NMOS point above, 117 % away from ngspice's 11.1788, so the comparison catches it (test fault-swapped-columns, CI run ci10).
