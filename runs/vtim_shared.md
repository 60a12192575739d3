# Gain at ss, -40 °C with VTIM shared by many cells

The gain row at ss (wcs passives), -40 °C, read with 1 to 32 cells on VTIM and on the other lines that the cells share. Figures of 24 Dec, on the extracted netlist of CI run ci59 (commit f2c2e94, the cell sized for the hot drift balance), by benches/ac.tcl outside signoff, one thread per ngspice run, with the bench parameter cells set through SIGNOFF_CELLS.

## Further cells as copies

A deck of 16 extracted cells at 1.32 V ran about 50 minutes and ended with its .op 1054 mV from the frame end, and one of 32 cells did not finish within signoff's 10 minutes. With the mismatch off, every cell but the measured one sees the same nets and draws the same currents, and the measured cell differs from them only by the .ac stimulus on its IN. The ac bench now simulates the measured cell and one neighbour, and draws the neighbour's current from each shared line once more for each further cell, through a 0 V meter and a current-controlled current source (frame::copy_lines). A run takes about 45 s whatever the count.

The copies were compared with cells simulated one by one:

| cells, supply | one by one | neighbour and copies |
|---|---|---|
| 3, 1.08 V | 51.773 dB (CI run ci59) | 51.771 dB |
| 3, 1.12 V | 51.773 dB (CI run ci59) | 51.760 dB |
| 3, 1.2 V | 51.766 dB (CI run ci59) | 51.766 dB |
| 3, 1.32 V | 51.650 dB (CI run ci59) | 51.650 dB |
| 8, 1.32 V | 51.198 dB, 6 min 17 s | 51.088 dB |

For 8 cells at 1.32 V the frame transients of both decks were saved: VTIM agrees within 0.4 mV from 5 us to the frame end, and OUT2 ends the frame at 1.0989 V one by one and 1.1027 V with copies. The 0.11 dB between the two readings is that 3.5 mV of OUT2, which rests 0.22 V under VDD near MLD2's edge, where the gain moves by tenths of a decibel with a few millivolts. The same deck read by signoff sim on its own extraction gave 51.133 dB (below).

## The step run

The ac bench's step run set reltol 1e-5 and vntol 1e-8 before its transient. At those tolerances its operating point can fail at ss, -40 °C; ngspice then takes its transient fallback, which leaves IN2 floating on its 1e13 H hold, and the step run starts with OUT2 at VDD. In the four gain_vtim_shared runs of CI run ci59 it did so and printed step_gain 0. With copies, 5 of a first 31 runs at 1 to 24 cells stopped on too small a time step in the step run, so the bench gave no gain at all. Allowing 1000 iterations at the same tolerances, 13 of the 40 runs below stopped on too small a time step and 9 started the step run 234 mV to 450 mV from the frame end. The bench then kept the deck's tolerances for the step run, with 1000 iterations for its operating point, and stopped when the step run started OUT2 10 mV or more from the frame end, or when the held sweep's operating point lay 10 mV or more from it. With that, all 40 runs below and the three locked corners ran; step_gain at the locked corners moved from 662.0 / 842.0 / 580.5 to 672.1 / 848.9 / 571.6 at tt / ss_hot / ff_cold (1.5 % at most), and gain_db did not move.

## Operating points after the frame with 32 cells

The project's CI run of commit dc4c9d3 ended with its spec step failed, and the part of its output on record does not name the row. To find which figure could fail, the bench of that commit ran gain_vtim_shared's conditions on netlists that differ only in the order of their lines: the extracted netlists of CI runs ci61, ci62 and ci63 (ci62's and ci63's read alike), and further orders made from them by shuffling the element lines of the cell with fixed seeds (scratch runs of 24 Dec, one thread per ngspice run, ss with wcs passives, -40 °C).

- **The bench of dc4c9d3.** Of 40 runs with 32 cells (10 orders, four supplies), 2 stopped: the held sweep's .op lay 888.6 mV and 771.6 mV from the frame end. That .op had failed Newton, gmin stepping and source stepping, and ngspice's transient fallback had put IN at 0 V, the hold pulse's first level, and IN2 at 1.04 V. The 40 runs with 8 cells all ran, 51.09 dB to 51.46 dB.
- **1000 iterations for the sweeps' points.** Those 2 runs then ran, but one run of 40 more (10 more orders, four supplies) stopped in the step run on too small a time step at 5.801 us, the first edge of VB1's kT/C window; with both windows shut in the step run it ran. Of 81 further runs (20 more orders, four supplies, and that run again), 2 stopped (one order, at 1.12 V and 1.2 V), where all three operating points failed.
- **Trials on that order at 1.2 V**, each the whole deck again: gmin 1e-12 or 1e-13 for the points; 100 gmin and 100 source steps; a .nodeset of every node at the frame end, written by ngspice's wrnodev, and another at the held sweep's converged point; 1 Ohm in place of the 1 MOhm DC holds; vntol 1e-5 with abstol 1e-11. None brought the loop sweep's point within 10 mV of the frame end. reltol 1e-3, SPICE's default, did for all three points. With the KLU solver the frame transient had reached 0.87 us after more than an hour and was stopped. A shunt of 1e14 Ohm on every node (option rshunt) acts from the parse, so it moved the frame end itself, OUT2 by 310 mV.
- **The bench now** sets reltol 1e-3 and 1000 iterations for the two sweeps' points and the step run, and shuts the draws' windows in the step run. gain_db and gain_held_db at the locked corners read 54.9291 / 56.525 / 53.687 dB and 56.8021 / 58.2552 / 55.5975 dB at tt / ss_hot / ff_cold on ci63's netlist, as in CI run ci63.
- **step_gain** read 644.8 / 1248.6 / 666.2 at tt / ss_hot / ff_cold with these settings on ci63's netlist, against 620.3 / 810.1 / 672.6 in CI run ci63 and 639.2 / 842.7 / 578.8 in CI run ci61. The step run at the deck's reltol 1e-4 read 1248 at ss_hot on a copy of ci63's deck whose draw sigma differed in the eighth digit. gain_held_db there is flat at about 816 (58.2 dB) from 100 Hz to 10 kHz, so the subtraction of the drift before the step does not hold at ss_hot: OUT2's drift over the span after the step differs from that before it by about 4 mV, half the 8 mV that the step gives. No row reads step_gain.
- **With these settings** 148 runs with 32 cells (37 orders, four supplies) all ran, reading 52.75 dB to 57.46 dB at 1.08 V, 52.74 dB to 57.32 dB at 1.12 V, 52.93 dB to 57.00 dB at 1.2 V and 53.36 dB to 55.90 dB at 1.32 V. With 3 and 8 cells on ci63's netlist the bench reads 51.771 / 51.760 / 51.763 / 51.650 dB and 51.459 / 51.368 / 51.307 / 51.137 dB at 1.08 / 1.12 / 1.2 / 1.32 V, the same as before the change.

## 32 cells and the solver tolerance

With 32 cells the frame end moves with the order of the netlist's lines at reltol 1e-4: over the 37 orders above OUT2 ends the frame between 0.417 V and 0.805 V at 1.08 V and between 0.874 V and 1.031 V at 1.32 V. IN2, which floats on CC and the gates through the frame, ends 14 mV apart between orders at 1.2 V. A time step cut to 5 ns left two orders 0.39 V apart at 1.08 V. At reltol 1e-6 with vntol 1e-9 and abstol 1e-15 the frame transients of two orders (ci62's and a shuffled one) agree: OUT2 ends at 0.416 / 0.498 / 0.646 / 0.860 V with 32 cells and 0.841 / 0.884 / 0.969 / 1.098 V with 8 cells at 1.08 / 1.12 / 1.2 / 1.32 V, against 0.846 / 0.889 / 0.973 / 1.103 V with 8 cells at 1e-4 in the table below. At 1e-6 every sweep's operating point failed (16 runs), so no gain was read there. With 8 cells the deck's tolerance moves OUT2 by about 5 mV; with 32 cells it leaves the frame end to the rounding of each order, and every reading so far lies above the 8-cell least.

## Gain over the count of cells

gain_db, and OUT2 at the frame end in V in brackets, at ss with wcs passives, -40 °C:

| cells | 1.08 V | 1.12 V | 1.2 V | 1.32 V |
|---|---|---|---|---|
| 1 | 51.95 (0.829) | 51.98 (0.870) | 51.98 (0.952) | 51.92 (1.077) |
| 2 | 51.85 (0.832) | 51.88 (0.873) | 51.88 (0.956) | 51.79 (1.081) |
| 3 | 51.77 (0.835) | 51.76 (0.877) | 51.77 (0.959) | 51.65 (1.086) |
| 4 | 51.65 (0.839) | 51.68 (0.880) | 51.65 (0.963) | 51.55 (1.089) |
| 6 | 51.51 (0.843) | 51.50 (0.885) | 51.44 (0.970) | 51.26 (1.098) |
| 8 | 51.42 (0.846) | 51.37 (0.889) | 51.31 (0.973) | 51.09 (1.103) |
| 12 | 51.66 (0.839) | 51.61 (0.882) | 51.46 (0.970) | 51.26 (1.099) |
| 16 | 51.90 (0.831) | 52.28 (0.861) | 52.16 (0.948) | 51.71 (1.086) |
| 24 | 53.19 (0.790) | 55.05 (0.721) | 53.60 (0.902) | 53.28 (1.042) |
| 32 | 54.14 (0.737) | 55.62 (0.681) | 55.86 (0.750) | 55.28 (0.922) |

Up to about 8 cells OUT2 rests a little higher with each cell, nearer MLD2's edge, and the gain falls by 0.1 dB to 0.15 dB a cell; beyond about 12 the timers' kicks on VTIM move the holds' freeze so that OUT2 rests lower, and the gain rises. The least reading, 51.09 dB at 8 cells and 1.32 V, keeps 1.09 dB over the row. The row gain_vtim_shared therefore runs 3 cells (the charge bench's count), 8 (the least found) and 32 (a 32x1 tile) on each of the four supplies.

## The row through signoff

`signoff sim signoff/pixel_amp.toml ac --corner ss_hot --at temp=-40 --at vdd=1.08,1.12,1.2,1.32 --at cells=3,8,32 --samples 0` on the working tree: 51.771 / 51.760 / 51.766 / 51.650 dB with 3 cells, 51.389 / 51.391 / 51.300 / 51.133 dB with 8 and 55.932 / 55.822 / 55.834 / 56.108 dB with 32 at 1.08 / 1.12 / 1.2 / 1.32 V; the row is met, least 51.133 dB at 8 cells and 1.32 V. With 32 cells at 1.08 V this run read 55.93 dB against 54.14 dB above on the netlist of CI run ci59; at that count OUT2 rests where small differences of the frame transient move it by tens of millivolts.

CI run ci61 (commit e4daf1e) read the row on its own extraction: 51.771 / 51.760 / 51.766 / 51.650 dB with 3 cells, 51.415 / 51.371 / 51.311 / 51.088 dB with 8 and 54.139 / 55.616 / 55.858 / 55.279 dB with 32 at 1.08 / 1.12 / 1.2 / 1.32 V, the figures of the table above; least 51.088 dB at 8 cells and 1.32 V.
