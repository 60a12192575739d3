# Frozen kT/C part of VB1 against the loop formula

The frozen part of VB1 is the quadrature sum of the .noise parts of MDIO1 and MSW1 at the frozen bias 200 ns before PHI_C2 rises (frame::ktc_noise). It was compared with the hand value sqrt(n kT / (2 C_str (1 + A))), where n = I_D / (g_m kT/q) comes from MDIO1's operating point at that bias and A is the gain from VB1 to OUT1 with the diode loop in place. Both were run on 23 Dec at tt, 27 °C and 1.2 V with

```
tclsh benches/ktc_check.tcl [NETLIST]
```

on the schematic (build/pixel_amp.spice) and on the extracted netlist of the tt selfbias run of a signoff run of the same tree (build/signoff/pixel_amp/spec/selfbias/tt/cells.spice, copied out), from the tree that became the commit "kT/C draw sized from the diode and bias switch of each node".

| figure | schematic | extracted |
|---|---|---|
| MDIO1 g_m / I_D | 3.473 nS / 104.1 pA | 3.405 nS / 102.1 pA |
| n | 1.159 | 1.159 |
| A, VB1 to OUT1 in the loop, at 10 Hz | 31.33 | 31.37 |
| hand value | 14.57 uV | 14.56 uV |
| frozen part from the bench (MDIO1, MSW1) | 13.53 uV (13.50, 1.00) | 13.19 uV (13.16, 0.97) |
| bench over hand | 0.93 | 0.91 |
| VB1 total / quadrature sum of its printed parts | 267.63 / 267.62 uV | 267.22 / 266.39 uV |
| VB2 total / quadrature sum of its printed parts | 478.56 / 478.55 uV | 419.50 / 418.99 uV |
| VB2 frozen part (MDIO2, MSW2) | 36.44 uV (22.03, 29.02) | 40.79 uV (21.32, 34.77) |

A is read with a 1 A ac current into VB1, VB1 held for DC only, and the ac of every other source set to zero. With VB1 held directly instead, the same point reads 155 from VB1 to OUT1, because IN's hold source (1 V ac) and the injection source on VB1 add to the drive, and the diode no longer closes the loop through VB1. That reading would give 6.6 uV, half the bench, so it is not the loop's A. The design review's first hand value (about 9 uV) used the gain from IN to OUT1 (design review 40).

The hand value counts the diode's channel noise only. Of MDIO1's 13.50 uV on the schematic, 11.13 uV is channel noise, 7.01 uV gate shot noise and 3.01 uV flicker noise. The quadrature sum adds every transistor's part and every resistor's thermal part of the summary. On the extracted netlist it falls 0.3 % short of the total on VB1 and 0.1 % on VB2. tests/ktc_check.test repeats the schematic column in every unit run and holds the ratio within 25 % and each sum within 1 %.

## Band from the node's free time

Each kT/C .noise now starts at 1 / (2 pi t), with t from the release of the node's clock to the hold's opening, which the kT/C run measures as the fall of the hold's gate through half the cell supply (frame::ktc_free_lines, frame::ktc_lowest). Without the hold t ends at the draw. The runs below were made on 23 Dec from the working tree of that change, before and after it, with the logs in a scratch folder beside the clone:

```
signoff sim signoff/pixel_amp.toml noise --corner tt,ss_hot,ff_cold --samples 0 --schematic -j 2 --out ../hk_runs/after_sch
signoff sim signoff/pixel_amp.toml noise --corner tt,ss_hot,ff_cold --samples 0 -j 2 --out ../hk_runs/after_ext
tclsh benches/ktc_check.tcl --log ../hk_runs/after_sch/spec/noise/ff_cold/ktc_noise.out ../hk_runs/after_sch/spec/noise/ff_cold/cells.spice
tclsh benches/ktc_check.tcl --log ../hk_runs/after_ext/spec/noise/ff_cold/ktc_noise.out ../hk_runs/after_ext/spec/noise/ff_cold/cells.spice
```

The runs from 1 Hz were the same two signoff commands on the tree before the change, into ../hk_runs/before_sch and ../hk_runs/before_ext.

### VB2 at ff, -40 °C and 1.32 V

`--log` reads a finished kT/C log again and prints each node's free time, the start of its band, its total, the quadrature sum of every transistor's part and every resistor's thermal part of its summary, and the parts of the elements that freeze it.

| figure | schematic | extracted |
|---|---|---|
| MHD2 opens (H2 falls through 0.66 V) | 9.406 us | 10.031 us |
| free time from PHI_C2 falling at 6.5 us | 2.906 us | 3.531 us |
| start of the band, 1 / (2 pi t) | 54.77 kHz | 45.07 kHz |
| VB2 total | 255.672 uV | 233.605 uV |
| quadrature sum of the printed parts (count) | 255.672 uV (46) | 233.605 uV (494) |
| MHD2, MDIO2, MSW2 | 0.3672, 0.0018, 0.0013 uV | 0.3292, 0.1577, 0.1203 uV |
| frozen part, their quadrature sum (ktc_vb2_rms_uv) | 0.3672 uV | 0.3843 uV |
| from 1 Hz, total and frozen part | 1589.3 uV, 15.18 uV | 1426.8 uV, 13.15 uV |
| MHD2's part from 1 Hz | 15.18 uV | 13.15 uV |

The sums were repeated with awk over the same summary lines and agree to the digits shown. On both netlists the total equals the quadrature sum within 0.001 %. Before the change the parse left out every resistor whose name holds a dot, which are the extracted wires and the resistor inside each cap_cmim. With the old parse the extracted VB2 sum at ff_cold fell 0.01 % short of the total from 1 Hz and 0.34 % short from 1 / (2 pi t), and the VB1 sum 32 % short from 1 / (2 pi t) (14.99 uV against 21.90 uV), where the wires' thermal noise is a larger share of a smaller total. This would also explain the shortfall on the extracted netlist in the first section, but that run was not repeated.

The band itself was checked apart from ngspice's summary. A copy of each ff_cold kT/C deck with the VB2 .noise from 1 Hz and its density written out by wrdata gave totals of 1589.24 uV (schematic) and 1426.74 uV (extracted). Integrated in Tcl with a power law between points, that density gives 1589.31 uV and 1426.80 uV over the whole band, and 255.67 uV and 233.70 uV from 1 / (2 pi t), against the 255.672 uV and 233.605 uV of the run that starts there.

From 1 Hz, MHD2's part was the shot noise of its gate current into VB2 (15.18 uV of 15.18 uV on the schematic). That noise lies nearly all below the new band, and MHD2 is left with 0.367 uV. The 449 uV once reported for VB2 at ff_cold was of the cell before the hold (CI run ci24).

### VB1 of the paper's cell

The hand value now keeps the share 1 - (2 / pi) atan(f_low / f_c) of sqrt(n kT / (2 C_str (1 + A))), with f_c = (1 + A) g_m / (2 pi C_str), the single pole of the diode loop. Both rows are from ktc_check::run on runs/paper_cell at tt on the schematic, with frame::sizes_path set to its sizes file as tests/ktc_check.test does, before and after the change.

| figure | from 1 Hz | from 1 / (2 pi t) |
|---|---|---|
| MDIO1 g_m / I_D | 3.547 nS / 106.3 pA | 3.547 nS / 106.3 pA |
| n | 1.159 | 1.159 |
| A, VB1 to OUT1 in the loop, at 10 Hz | 30.83 | 30.83 |
| start of the band, f_c | 1 Hz, 51.33 kHz | 41.88 kHz, 51.33 kHz |
| share kept | 1 | 0.564 |
| hand value | 14.68 uV | 11.03 uV |
| frozen part from the bench (MDIO1, MSW1) | 13.64 uV (13.61, 0.99) | 10.16 uV (10.13, 0.76) |
| bench over hand | 0.93 | 0.92 |
| VB1 total / quadrature sum | 268.11 / 268.11 uV | 60.99 / 60.99 uV |
| VB2 total / quadrature sum | 472.61 / 472.61 uV | 96.69 / 96.69 uV |
