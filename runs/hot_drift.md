# Frozen drift at the hot corners

The cell with the transmission-gate stage 1 hold (commit 8c66794) fails the gain and charge rows at ff at 105 °C and 125 °C, and gives no gain at tt, 125 °C, 1.32 V (rows gain_hot, charge_gain_hot, gain_ff_105 and charge_gain_ff_105). Figures of 24 Dec.

## The cell as built

`signoff sim signoff/pixel_amp.toml ac --corner tt,ss_hot,ff_cold --at temp=125 --at vdd=1.08,1.32 --samples 0`, the same for charge, and both again with `--corner ff_cold --at temp=105 --at vdd=1.2`:

| process, temperature | supply | gain_db | gain_mv_per_e |
|---|---|---|---|
| tt, 125 °C | 1.08 V | 58.1 | 1.35 |
| tt, 125 °C | 1.32 V | no value, .op 10.8 mV from the frame end | 1.56 |
| ss, 125 °C | 1.08 V | 58.2 | 1.52 |
| ss, 125 °C | 1.32 V | 60.4 | 1.76 |
| ff, 125 °C | 1.08 V | 34.4 | -0.033 |
| ff, 125 °C | 1.32 V | 34.7 | -0.025 |
| ff, 105 °C | 1.2 V | no value, .op 10.1 mV from the frame end | 0.0028 |

The selfbias bench run alone on the same extracted netlist at ff, 125 °C, 1.08 V gives out1_drift_mv 71.3, in_drift_mv 2.59 and final_out2_v 0.385, with MCAS2 out of saturation (sat_margin_v -0.105). The sizer, with the cell's sizes and MLD1 at 2 um, predicts the frozen OUT1 drift over the frame as +8 / +9 mV at tt, 27 °C, +30 / +34 mV at tt, 125 °C and +85 / +92 mV at ff, 125 °C, each at 1.08 / 1.32 V (size::frozen_drift on size::solve at each table corner), against at most 11 mV at the three locked corners where its drift rule picks MLD1's length.

## Attempt 1: MLD1 shorter, for the least drift over every corner

By the same prediction, the length with the least drift over all nine table corners at both supply ends lies near 1.3 um (at most 15 mV, at ff, -40 °C, and -3 / -1 mV at ff, 125 °C). The extracted netlist of the cell was run with only MLD1's instance changed to 0.435/1.3 um and to 0.505/1.5 um (the same width per length as 0.67/2 um, area and perimeter scaled), by the ac and charge benches outside signoff, one thread per run, with the corner's MOS, resistor and capacitor sections:

| corner | gain_db, 2 um as built | gain_db, 1.5 um | gain_db, 1.3 um | gain_mv_per_e, 1.5 um | gain_mv_per_e, 1.3 um |
|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 56.5 | 51.8 | 49.3 | 1.64 | 1.54 |
| ss, 125 °C, 1.08 V | 58.2 | 56.4 | 55.6 | 1.38 | 1.32 |
| ff, -40 °C, 1.32 V | 57.7 | 51.6 | 47.6 | 1.78 | 1.23 |
| ss, -40 °C, 1.08 V | 50.5 | 48.1 | 47.5 | 1.13 | 1.09 |
| tt, 125 °C, 1.32 V | no value | 54.0 | 50.1 | 1.31 | 1.20 |
| ff, 125 °C, 1.08 V | 34.4 | 47.2 | 38.0 | 0.78 | 0.32 |
| ff, 125 °C, 1.32 V | 34.7 | 49.2 | 39.0 | 0.86 | 0.42 |
| ff, 105 °C, 1.2 V | no value | 39.9 | 34.0 | 0.47 | 0.22 |

The 2 um column is CI run ci50 at the locked corners and ss, -40 °C, and the signoff sim runs above elsewhere. At 1.3 um the selfbias bench at ff, 125 °C, 1.08 V gives out1_drift_mv 7.7 against 71.3 at 2 um, so the drift of OUT1 is gone, yet OUT2 ends the frame at 0.964 V with MLD2 out of saturation (sat_margin_v -0.071) and stage 2 gives 8.8 dB. OUT2 rests where MDIO2 stood when its hold opened, which at the hot fast corner leaves MLD2 at its edge, and at the locked corners the upward drift of OUT1 had been moving OUT2 down into its range. A shorter MLD1 also takes stage 1 and the gain row down at tt and ff, -40 °C. The attempt is not kept: the drift balance alone cannot mend the hot corners while the stage 2 resting point sits at MLD2's edge.

## Where the drift comes from

At ff, 125 °C, 1.08 V the extracted cell's VB1 falls 7.1 mV over the frame, 26 pA out of about 360 fF. ngspice's device currents at the frame end put 25.8 pA of it in MLD1's gate (igs 15.5 pA, igd 10.2 pA). The holds are deep off and MHP1's drain junction carries 1.5 pA. At a fixed bias the gate currents of both devices rise alike with temperature: MLD1 (0.67/2 um, VGS 0.5 V, VDS 0.5 V) draws 9.1 / 14.2 / 25.3 pA at -40 / 27 / 125 °C on ff, and MIN1 (VSG 0.48 V) 0.44 / 0.77 / 1.42 pA. The two part at the bias the cell gives them. MLD1 at gm/ID 6 sits above its zero-temperature point, so VB1 rises from 0.46 V at ff, -40 °C to 0.50 V at ff, 125 °C, while MIN1's gate, set by its replica at 9 S/A, falls from 0.557 V to 0.464 V. The gate current out of VB1 therefore grows about 3.6 times over the range and the one into IN only about 1.5 times, and a balance struck cold cannot hold hot.

## Attempt 2: MLD1 in moderate inversion

MLD1's width was raised at fixed length, so that its gate voltage falls with temperature as MIN1's does, and its length set for the balance. Runs on the extracted netlist with MLD1's instance changed (area and perimeter scaled), the selfbias bench at 16 conditions (every process at -40 °C and 125 °C at both supply ends, ff at 105 °C, and ss and ff at 27 °C), 24 Dec:

| MLD1 | OUT1 drift, worst cold | OUT1 drift, ff, 125 °C, 1.08 V | stage 1 gain at tt, 27 °C |
|---|---|---|---|
| 0.67/2 um, as built | +2.1 mV | +64.9 mV | 31.6 dB |
| 1.34/2 um | +5.2 mV | +34.4 mV | 28.5 dB |
| 2.01/1.5 um | -2.2 mV | -1.9 mV | 25.0 dB |

At 2.01/1.5 um the drift stays within 9 mV at all 16 conditions. MLD1's output conductance rises with its gm at this inversion level, nearly independent of its length (25.4 dB at 2.68/2 um), so stage 1 loses 6.6 dB and the charge gain falls with it, to 0.67 to 0.95 mV/e at every corner with the stage 2 changes of attempt 3. The attempt is not kept.

## Attempt 3: MLD1 between, and OUT2's resting point

A load between the two extremes leaves part of the drift, which OUT2 can take only if it rests clear of MLD2's edge when the stage 2 hold opens. Two changes move the resting point. MSW2 goes to the kit minimum length, because the NMOS off current of this kit falls with a shorter channel: a 0.15 um wide device at VGS 0 V and VDS 0.7 V leaks 1.66 nA at 0.13 um and 7.75 nA at 4 um on ff at 125 °C (0.24 / 1.46 nA on tt, 0.019 / 0.23 nA on ss). MDIO2 carries that current until the hold opens, and its drop on it sets OUT2 against VB2. MDIO2 also goes to twice the smallest width, which lets VB2 come closer to its level by the hold at ss, -40 °C. Its body tied to OUT2 instead was run too and rests OUT2 at a similar level, but needs its own n-well.

The cell as sized (MIN1 0.705/0.13, MCAS1 3.6/0.25, MLD1 1.315/2, MLD2 2.205/0.25, MDIO2 0.3/1, MSW2 0.15/0.13 um, bias diodes as the sizes file gives them) was run the same way, by the ac and charge benches at 15 conditions, before its layout was drawn:

| corner | gain_db | gain_mv_per_e | OUT1 drift |
|---|---|---|---|
| tt, 27 °C, 1.2 V | 54.9 | 1.52 | -5.4 mV |
| ss, 125 °C, 1.08 V | 56.6 | 1.21 | +8.1 mV |
| ff, -40 °C, 1.32 V | 53.7 | 1.55 | -9.5 mV |
| ss, -40 °C, 1.08 / 1.12 / 1.32 V | 51.9 / 52.0 / 51.7 | 1.25 / 1.26 / 1.27 | -0.8 / -0.8 / -0.4 mV |
| ss, -20 °C, 1.08 V | 53.0 | 1.31 | -0.8 mV |
| tt, -40 °C, 1.08 V | 53.8 | 1.40 | -2.1 mV |
| tt, 125 °C, 1.08 / 1.32 V | 57.1 / 58.2 | 1.35 / 1.44 | +3.9 / +6.5 mV |
| ss, 125 °C, 1.32 V | 59.4 | 1.49 | +10.3 mV |
| ff, 125 °C, 1.08 / 1.32 V | 56.6 / 57.0 | 1.17 / 1.20 | +18.2 / +20.4 mV |
| ff, 105 °C, 1.2 V | 55.5 | 1.29 | +2.7 mV |
| ff, 27 °C, 1.32 V | 52.9 | 1.54 | -14.7 mV |

Every row holds at every condition run. The same sizes with MDIO2 at the smallest width and its length from the overshoot step (2 um) gave 49.2 dB at ff, 27 °C, 1.32 V, where the cold-side drift lifts OUT2 to MLD2's edge, so MDIO2's width and length are given in the spec. At ss, 125 °C, 1.08 V OUT2 ends the frame at 0.46 V with MCAS2 60 mV past its edge (sat_margin_v -0.060) against -0.009 V on MLD2 as built. The cell was then drawn (commit 99425a2) and run whole by CI run ci56, where every row of the hot and cold crossings is met:

| row | least reading | where |
|---|---|---|
| gain_hot | 56.53 dB | ss, 125 °C, 1.08 V |
| charge_gain_hot | 1.164 mV/e | ff, 125 °C, 1.08 V |
| gain_ff_105 | 55.45 dB | ff, 105 °C, 1.2 V |
| charge_gain_ff_105 | 1.282 mV/e | ff, 105 °C, 1.2 V |
| gain_ss_cold | 51.96 dB | ss, -40 °C, 1.08 V |
| charge_gain_ss_cold | 1.255 mV/e | ss, -40 °C, 1.08 V |
| gain_vtim_shared | 51.65 dB | ss, -40 °C, 1.32 V, three cells on VTIM |
| gain, locked corners | 53.69 dB | ff, -40 °C, 1.32 V |
| charge_gain, locked corners | 1.206 mV/e | ss, 125 °C, 1.08 V |

Two listed misses moved. Over the 120 mismatch samples of the saturation row 80 are under 50 mV against 95 in CI run ci50, but the least falls from -0.079 V to -0.142 V (ss, 125 °C, sample 13, MCAS2), where OUT2 now rests lower. The gain spread at tt is 72.8 % against 68.0 %. The other locked-corner figures are in doc/pixel_amp.rst.
