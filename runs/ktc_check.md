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
