# The ac bench's frame tolerance

The ac bench runs its frame transient at reltol 1e-5, where the deck's header sets 1e-4. At 1e-4 the gain reading at ff with wcs passives, -40 °C, 1.32 V and one cell moved by 0.08 dB for 0.02 fF on T1. At 1e-5 it moved by 0.03 dB at most over a sweep from -0.04 fF to +0.04 fF. Figures of 26 Dec, one thread per ngspice run.

## The two extractions

Commit 290421a moved the Metal5 islands of the three sideways top plate tabs 0.24 um from the MIM bottom plates (Mn.e). `signoff sim signoff/pixel_amp.toml ac --corner ff_wcs,ff_typ --at temp=-40 --at vdd=1.32 --at cells=1 --samples 0` ran on the extraction of that commit and of b4e998b, the one before it. The wiring capacitances changed as follows, read from the two extracted netlists; no other pair of nets moved by more than 0.001 fF.

| nets | b4e998b | 290421a |
|---|---|---|
| T1 to VSS | 4.2189 fF | 4.1974 fF |
| VB1 to VSS | 7.3775 fF | 7.3559 fF |
| T2 to VSS | 4.1622 fF | 4.1280 fF |
| T1 to VB1 | 0.2661 fF | 0.2661 fF |

At ff_wcs gain_db read 50.0697 dB on b4e998b and 49.9842 dB on 290421a, the figure that failed the gain row in CI run ci87 on 290421a. With typical passives the two read 51.984 and 51.996 dB. A second layout of the fix was also run, and not committed: the island at its old place but at full width only around the TopVia1, a run of 0.62 um beside the plate, with the stack's 0.4 um pad above it. That extraction read 49.9965 dB at ff_wcs.

## The deck with one capacitor changed

The ac deck of the b4e998b run at ff_wcs was copied, and the named capacitors of its netlist were set to the values of 290421a. Every deck below ran with `ngspice -b ac.spice` and the bench's .spiceinit, one thread. gain_db was read at 3 kHz from ac.txt by interpolation in log frequency, which gives 50.0701 dB for the 50.0697 dB that the bench printed from the same table.

| capacitors changed | gain_db at reltol 1e-4 |
|---|---|
| none | 50.070 dB |
| T1 to VSS | 49.987 dB |
| VB1 to VSS | 50.083 dB |
| T2 to VSS | 50.070 dB |
| all three | 50.000 dB |

T1 to VSS was then moved from its b4e998b value in steps:

| change on T1 to VSS | reltol 1e-4 | reltol 1e-5 | reltol 1e-5, step at most 5 ns |
|---|---|---|---|
| -0.04 fF | 49.992 dB | 50.043 dB | 50.034 dB |
| -0.02 fF | 49.988 dB | 50.066 dB | 50.028 dB |
| -0.01 fF | 50.017 dB | 50.060 dB | 50.051 dB |
| 0 | 50.070 dB | 50.051 dB | 50.054 dB |
| +0.01 fF | 50.088 dB | 50.049 dB | 50.053 dB |
| +0.02 fF | 50.083 dB | 50.067 dB | 50.046 dB |
| +0.04 fF | 50.061 dB | 50.079 dB | 50.042 dB |

At 1e-4 the readings split into two groups, about 49.99 dB from -0.02 fF down and about 50.07 dB from 0 up. T1 carries CT1, 27.1 fF with typical plates, and 5.8 fF of wiring. At 1e-5 the same sweep shows no such step, and its readings lie within 0.04 dB of each other.

## The solver settings on both extractions

The ac decks of both runs at ff_wcs, with the reltol of the header or the transient's largest step changed:

| reltol | largest step | b4e998b | 290421a |
|---|---|---|---|
| 1e-4 | 20 ns (the bench's) | 50.070 dB | 49.985 dB |
| 1e-4 | 18 ns | 50.055 dB | 49.978 dB |
| 1e-4 | 15 ns | 50.063 dB | 49.979 dB |
| 1e-4 | 12 ns | 50.077 dB | 50.000 dB |
| 1e-4 | 10 ns | 50.075 dB | 49.996 dB |
| 1e-4 | 8 ns | 50.063 dB | 50.084 dB |
| 1e-4 | 6 ns | 50.046 dB | 50.047 dB |
| 1e-4 | 5 ns | 50.069 dB | 50.033 dB |
| 1e-5 | 20 ns | 50.051 dB | 50.066 dB |
| 1e-5 | 10 ns | 50.053 dB | 50.065 dB |
| 1e-5 | 5 ns | 50.054 dB | 50.022 dB |
| 3e-6 | 20 ns | 50.232 dB | 50.231 dB |
| 1e-6 | 20 ns | 50.061 dB | 50.228 dB |
| 1e-6 | 5 ns | 50.045 dB | 50.208 dB |

OUT1 ends the frame at 0.3117 V and 0.3077 V on the two extractions at 1e-4, and at 0.3093 V and 0.3103 V at 1e-5. Every reading at 1e-5 and below lies from 50.02 dB to 50.23 dB, so the gain row holds at this point on both extractions with a margin of 0.02 dB to 0.23 dB. Below 1e-5 four of the six readings lie near 50.23 dB and the other two near 50.05 dB; the cause of the two groups was not traced. One deck took 13.7 s at 1e-4 and 13.9 s at 1e-5 with 20 ns steps, and 24.4 s and 28.0 s with steps of 6 ns and 5 ns at 1e-4, each timed once while other runs shared the machine.

## Every row's points at 1e-5

`signoff sim signoff/pixel_amp.toml ac --samples 0`, with the bench at 1e-5, on the extraction of 290421a, against the same points in CI run ci87 at 1e-4:

| row | least, ci87 at 1e-4 | least at 1e-5 | largest change at one point |
|---|---|---|---|
| gain | 49.984 dB (ff_wcs) | 50.065 dB (ff_wcs) | 0.081 dB |
| gain_held | 51.390 dB | 51.475 dB | 0.085 dB |
| gain_ss_cold | 51.929 dB | 51.937 dB | 0.084 dB |
| gain_vtim_shared | 51.077 dB | 51.223 dB | 2.80 dB (32 cells, 1.2 V) |
| gain_ff_shared | 47.203 dB | 47.324 dB | 0.175 dB |
| gain_hot | 56.493 dB | 56.532 dB | 0.067 dB |
| gain_ff_105 | 55.350 dB | 55.390 dB | 0.041 dB |
| gain_mim | 44.115 dB | 44.081 dB | 0.034 dB |

No row crossed its limit other than gain, and no transient stopped. With 32 cells at ss, -40 °C the frame end at 1e-4 depends on the order of the netlist's lines (record of the gain at ss, -40 °C with VTIM shared by many cells); the 2.80 dB there was not traced further. Those points read 57.46 / 56.87 / 55.66 dB at 1.08 / 1.2 / 1.32 V at 1e-5.

## The step run with 32 cells

The project's CI run of commit 2ad8cb9, the first with the frame at 1e-5, ended with its spec step failed. The part of its output on record does not show the failed line, but it gives gain_vtim_shared's note without the corners that signoff names for a row that has values, so one of that row's runs gave none.

Magic writes the extracted cell's lines in an order that changes from one extraction of the same GDS to the next. Seventy extractions of the GDS of 2ad8cb9 by `signoff run signoff/pixel_amp.toml --only pex`, 40 in a clone at the path that the project's CI prints and 30 in another clone, gave 11 orders. Ten more in the first clone, counted before those, had one order 6 times, called bc5a8b43 here by the start of its netlist's md5, 293efaca twice, and 613020cd and 23204972 once each. CI run ci92, a clone at that path with `taskset -c 0-7`, took 775 s for make test and passed on order 293efaca.

The bench of 2ad8cb9 then ran gain_vtim_shared's 12 points (ss with wcs passives, -40 °C, 1.08 / 1.12 / 1.2 / 1.32 V, 3 / 8 / 32 cells) on each of the 11 orders, outside signoff: `tclsh benches/ac.tcl` with the SIGNOFF_ variables that signoff sets and the header of each point from a signoff sim run, one thread per ngspice run (scratch runs of 26 Dec). 130 of the 132 runs gave a gain. Two, orders bc5a8b43 and 613020cd with 32 cells at 1.12 V, stopped in the step run with "Timestep too small; initial timepoint: trouble with node xdut.vss__label1xt26", a node of VSS's wiring at MIN2, after the frame and both sweeps had run (OUT2 0.5013 V at the frame end and 0.5027 V at the loop sweep's point). With the frame at 1e-4 the deck of order 613020cd ran through.

The two decks read alike up to the step run. The step run of the deck on order 613020cd, with settings added before its transient; the rows marked (both) ran on both orders with the same readings, and the row marked (bc5a8b43) on that order alone:

| setting | the step run |
|---|---|
| none (reltol 1e-3 and itl1 1000, as the bench sets for the sweeps) (both) | stopped at its first point |
| reltol 1e-4 | stopped at 0.2 ns |
| reltol 1e-4 and itl4 100 | stopped at 0.2 ns |
| reltol 1e-5 | its operating point failed Newton, gmin and source stepping, and ngspice's transient fallback started OUT2 at 1.120 V |
| method gear | stopped at its first point |
| a 1 ns time step | stopped at its first point, on another VSS node |
| vntol 1e-5 | stopped at its first point, on a VSS node of the neighbour cell |
| itl4 100 | stopped at its first point |
| itl4 1000 (both) | ran: drift 0.015 mV, change 9.259 mV |
| pivrel 1e-2 (both) | ran: drift 0.359 mV, change 9.565 mV |
| itl4 1000 and pivrel 1e-2 (bc5a8b43) | ran: drift 0.002 mV, change 9.722 mV |
| gmin 1e-11 | ran, and was not taken: it puts 5 pA on a held node at 0.5 V |
| abstol 1e-10 | ran, and was not taken: it accepts a current error of 100 pA where the cell runs on picoamperes |

The bench's step run now takes itl4 1000 and pivrel 1e-2: up to 1000 Newton iterations at each time point, where SPICE takes 10, and pivots of at least a hundredth of their column's largest entry, where SPICE takes a thousandth. tb_ac and tb_spread take the same. With it, all 132 runs of the 11 orders ran. gain_db, which the loop sweep gives before the step run, read the same in the 130 runs that had run before, and 57.2568 dB at the two that had stopped. No row reads step_gain. It moved by up to 9.6 % with 3 cells, 12.5 % with 8 and 17.7 % with 32 between the two settings, as the step reading at ss, -40 °C also moves from one order of the lines to another (record of the gain at ss, -40 °C with VTIM shared by many cells).

gain_ff_shared's 6 points (ff with typical and wcs passives, -40 °C, 1.32 V, 3 / 8 / 32 cells) ran on the 11 orders with the step run so set, all 66 of them. With wcs passives they read 49.77 to 49.94 dB with 3 cells, 49.02 to 49.18 dB with 8 and 47.32 to 47.84 dB with 32, and with typical passives 49.78 to 50.23 dB with 32 cells, so that row fails on every order. On order 23204972 at the three locked corners with one cell, gain_db reads 54.8331 / 57.2555 / 53.595 dB at tt / ss_hot / ff_cold with either step run, and step_gain 675.88 / 906.3 / 591.6 before and 676.06 / 905.2 / 583.0 after.
