# Gain on fast transistors with the bias lines shared

The cell of commit f3d4c86 (MSW1 at 0.15/0.25 um) holds the gain row at ff with wcs passives, -40 °C and 1.32 V with one cell on the bias lines, and fails it with 3, 8 and 32 cells sharing VTIM, VRST, VRST2, VCASP, VCASN, the clocks and the cell supply (row gain_ff_shared). The loss comes from the lines, which the array's bias block drives from one diode each, settling slowly after the cells' clock edges. It is out of reach of the cell. Figures of 25 Dec, one thread per ngspice run.

## The cell as built

`signoff sim signoff/pixel_amp.toml ac --corner ff_wcs --at temp=-40 --at vdd=1.32 --at cells=1,3,8,32 --samples 0`, run twice, and `signoff sim signoff/pixel_amp.toml ac charge --corner ff_cold,ff_typ --at temp=-40 --at vdd=1.32 --samples 0`, which also runs the counts of the rows with cells. The two runs with wcs passives extracted the cell with its nets in different orders. OUT2 is its level at the frame end, from the bench's own deck run again with the waveforms saved.

| cells | ff, wcs: gain_db, first run | second run | OUT2 | ff, typical: gain_db |
|---|---|---|---|---|
| 1 | 50.07 | 50.07 | 1.145 V | 51.98 |
| 3 | 49.71 | 49.82 | 1.152 V | 51.75 |
| 8 | 48.96 | 48.96 | 1.165 V | 51.12 |
| 32 | 47.21 | 47.21 | 1.187 V | 49.65 |

Stage 1 keeps 29.0 dB at every count with wcs passives, while stage 2 falls from 22.29 dB to 19.53 dB. OUT2 rises 0.32 V to 0.35 V from 12 us to the frame end at every count, since OUT1's frozen drift (record of the MIM plates against the transistors) takes IN2 down 17 mV.

Further signoff sim runs of the ac and charge benches at the points of the project rows ran the ac bench with 3, 8 and 32 cells at each of those points in the same way. Fast transistors with bcs passives at 125 °C fail the gain row with 32 cells at the other end of the OUT2 range, and no row holds that case.

| point | 1 cell | 3 cells | 8 cells | 32 cells |
|---|---|---|---|---|
| ff, bcs, 125 °C, 1.08 V | 56.49 dB | 56.72 dB | 56.98 dB | 46.21 dB |
| ff, bcs, 125 °C, 1.32 V | 56.78 dB | 57.39 dB | no gain: the loop sweep's .op lay 13.0 mV from the frame end | 45.53 dB |
| ff, typical, 27 °C, 1.08 V / 1.32 V | 49.28 / 48.81 dB | 48.94 / 48.23 dB | 48.13 / 47.04 dB | ngspice stopped |
| ff, wcs, 27 °C, 1.08 V / 1.32 V | 44.50 / 44.12 dB | 44.15 / 43.60 dB | 43.47 / 42.61 dB | 42.37 dB / ngspice stopped |

At 125 °C and 1.08 V with 32 cells OUT2 ends the frame at 0.361 V against 0.567 V with one cell. The other points run with 3 to 32 cells hold the row: tt at 27 °C, 1.2 V and at 125 °C, 1.08 V, ss with wcs passives at -40 °C and at 125 °C on both supplies, ss with bcs passives at -40 °C and 125 °C, 1.08 V, and ff with bcs passives at -40 °C, 1.32 V and at 105 °C, 1.2 V. The least is 51.15 dB (ss, wcs passives, -40 °C, 1.32 V, 8 cells). Where the table says that ngspice stopped, a transient of the bench stopped on too small a time step and the bench gave no gain.

## Where the loss comes from

The ac bench's deck of the first run with 32 cells was run again with 50 pF from each line to its rail in the bench, which holds the line at its DC level:

| lines held | gain_db |
|---|---|
| none | 47.21 |
| VCASP and VCASN | 47.14 |
| VRST2 | 47.58 |
| VRST and VRST2 | 47.94 |
| VTIM | 49.80 |
| VTIM and VRST2 | 49.90 |
| all five | 50.13 |

With all five lines held, 1, 3, 8 and 32 cells read 50.11 / 50.10 / 50.11 / 50.13 dB, and ff with bcs passives at 125 °C, 1.08 V with 32 cells reads 56.43 dB. The loss is therefore the lines' settling, and VTIM carries most of it. With 10 pF on each line in place of 50 pF the four counts read 50.17 / 50.12 / 50.04 / 49.87 dB, so decoupling at the bias block would need tens of picofarads a line for a row of 32 cells and would still leave about 0.1 dB over the row.

When PHI_C1_N falls and T1 is pulled to VDD, VTIM steps up in every cell at once. VTIM's diode carries the 5.8 nA timer current, so with 32 cells the line takes microseconds to recover. It stands 11 mV above its 0.174 V level 0.5 us after the release and 7 mV above it 2 us after, where one cell's line is back within 0.5 mV. The sinks then run faster, and the stage 1 hold opens 3.84 / 3.76 / 3.47 / 3.03 us after PHI_C1_N's release with 1 / 3 / 8 / 32 cells. MHD2 opens 4.01 us after PHI_C2 falls with one cell and 3.35 us with 32.

The gain depends on the stage 1 timer alone. With one cell, 8 mV between VTIM and MTS1's gate reads 47.85 dB, and the same on MTS2's gate 50.13 dB. The reason is a 0.27 fF wiring capacitance between T1 and VB1 in the extracted cell. Once the hold is open, T1 falls on from half the supply to VSS, which lowers VB1 by about 0.5 mV and lifts OUT1 by about 12 mV. VB2 reaches its level about 1.5 us after PHI_C2 falls and then barely moves, so the part of that fall which comes later reaches OUT2 at stage 2's gain. A faster timer ends it earlier, and OUT2 rests higher. Without that capacitance the one-cell reading is 43.98 dB, so the 0.07 dB that the cell keeps at this point rests on it.

## Attempts

Each ran on the extracted netlists of the two runs, with the named instances changed. Where the timer sinks change, the bench's VTIM diode changes with them. Ideal capacitors stand for MOS capacitors as a bound.

| attempt | 1 cell | 3 cells | 8 cells | 32 cells | elsewhere |
|---|---|---|---|---|---|
| 1: MTS1 and MTS2 0.2/24 um | 50.07 dB | | | 47.74 dB | |
| 1: MTS1 and MTS2 0.2/36 um | 50.12 dB | 49.35 dB | 48.61 dB | 48.41 dB | ff, typical, 32 cells: 50.58 dB; ff, bcs, 125 °C, 1.08 V: 1.122 mV/e, ngspice stopped with 32 cells |
| 2: 50 fF from each of the five lines to its rail in every cell | 50.06 dB | | | 48.97 dB | ff, bcs, 125 °C, 1.08 V: 56.48 dB, ngspice stopped with 32 cells |
| 2: 200 fF in the same way | 49.97 dB | | | 49.71 dB | ff, bcs, 125 °C, 1.08 V: 56.46 dB, ngspice stopped with 32 cells |
| 3: CSTR1 10.476 um wide, a VB1 ramp 1.05 times the built one | 51.27 dB | | | 48.71 dB | ff, bcs, 125 °C, 1.08 V: 0.439 mV/e; ss, bcs, 125 °C, 1.08 V: 54.19 dB and 1.029 mV/e |
| 4: 2 at 200 fF with the sinks of 1 at 36 um | 50.11 dB | 49.89 dB | 49.88 dB | 50.30 dB | |
| 5: MDIO2 0.45/1.0 um, which rests OUT2 lower, with MSW2 0.15/1.0 um, whose off current lifts it at 125 °C | 50.72 dB | | 49.73 dB | 48.13 dB | tt, 125 °C, 1.08 V: 48.63 dB and 0.936 mV/e; ff, bcs, 125 °C, 1.08 V: 51.38 dB and 0.711 mV/e; ss, bcs, 125 °C, 1.08 V: 0.871 mV/e |
| 5 without MDIO2: MSW2 0.15/1.0 um alone | 49.77 dB | | 48.64 dB | 46.90 dB | tt, 125 °C, 1.08 V: 47.26 dB; ff, bcs, 125 °C, 1.08 V: 50.45 dB and 0.657 mV/e; ss, bcs, 125 °C, 1.08 V: 1.294 mV/e |

Longer sinks add gate area on VTIM against the same drain coupling, so the kick is smaller but lasts longer, and 3 and 8 cells read lower. Decoupling in the cell adds to the line with each cell, and 200 fF on each line, 1 pF a cell, still leaves the one-cell point under the row. A larger VB1 ramp lifts the one-cell margin and fails the charge row at ff, 125 °C, 1.08 V with bcs plates, as the record of the MIM plates against the transistors found at 27 °C. A lower OUT2 gains less than a decibel at -40 °C, and MSW2's off current, which does lift OUT2 at 125 °C on slow transistors, lifts it past MLD2's edge on typical and fast ones. The best reached, attempt 4, is 49.88 dB at the worst count.

No change of the cell tried holds the row. It would need bias lines that do not move with the count of cells, which is a matter for the array's bias block, and a one-cell margin at ff, wcs plates, -40 °C that does not rest on the T1 to VB1 coupling, which is the out-of-reach balance of gain_mim.
