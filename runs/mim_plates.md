# MIM plates against the transistors

The cell of commit 2e4787f, with MSW1 at 0.15/1.0 um, fails the gain row on fast transistors with typical and wcs MIM plates at 27 °C, the charge row with wcs plates there, and the charge row on slow transistors with bcs plates at 125 °C and 1.08 V (rows gain_mim, charge_gain_mim and charge_gain_ss_bcs). With MSW1 at 0.15/0.25 um (commit 02181ea) the cell holds the last of these. The first two are out of reach of the cell's sizing, for the reasons under "No size holds both ends". Figures of 25 Dec, one thread per ngspice run.

## The cell as built

`signoff sim signoff/pixel_amp.toml selfbias ac charge --samples 0 --at cells=1` with `--corner` and `--at temp=..,vdd=..` for each point, on the extracted cell of each commit. ff_cold is ff with bcs plates and ss_hot ss with wcs plates. OUT2 is final_out2_v of the selfbias bench, at the frame end.

| process, plates | temperature | supply | MSW1 1 um: gain_db | gain_mv_per_e | OUT2 | MSW1 0.25 um: gain_db | gain_mv_per_e | OUT2 |
|---|---|---|---|---|---|---|---|---|
| ff, bcs | 27 °C | 1.08 V | 53.14 | 1.469 | 0.819 V | 53.05 | 1.457 | 0.821 V |
| ff, typical | 27 °C | 1.08 V | 49.39 | 1.490 | 0.905 V | 49.28 | 1.478 | 0.906 V |
| ff, wcs | 27 °C | 1.08 V | 44.60 | 0.925 | 0.950 V | 44.50 | 0.914 | 0.951 V |
| ff, bcs | 27 °C | 1.32 V | 52.91 | 1.547 | 1.071 V | 52.78 | 1.535 | 1.074 V |
| ff, typical | 27 °C | 1.32 V | 48.96 | 1.421 | 1.151 V | 48.81 | 1.401 | 1.153 V |
| ff, wcs | 27 °C | 1.32 V | 44.23 | 0.874 | 1.193 V | 44.12 | 0.858 | 1.193 V |
| ff, bcs | -40 °C | 1.32 V | 53.69 | 1.554 | 1.024 V | 53.52 | 1.546 | 1.029 V |
| ff, typical | -40 °C | 1.32 V | 52.14 | 1.579 | 1.093 V | 51.98 | 1.570 | 1.096 V |
| ff, wcs | -40 °C | 1.32 V | 50.29 | 1.518 | 1.143 V | 50.07 | 1.512 | 1.145 V |
| ff, bcs | 125 °C | 1.08 V | 56.62 | 1.164 | 0.567 V | 56.49 | 1.142 | 0.568 V |
| ff, wcs | 125 °C | 1.08 V | 51.67 | 1.149 | 0.838 V | 51.75 | 1.122 | 0.833 V |
| ss, bcs | 125 °C | 1.08 V | 53.54 | 0.977 | 0.404 V | 54.68 | 1.077 | 0.428 V |
| ss, wcs | 125 °C | 1.08 V | 56.53 | 1.206 | 0.458 V | 57.29 | 1.320 | 0.489 V |
| ss, bcs | -40 °C | 1.08 V | 52.01 | 1.190 | 0.812 V | 51.98 | 1.190 | 0.813 V |
| ss, wcs | -40 °C | 1.08 V | 51.96 | 1.255 | 0.829 V | 51.95 | 1.251 | 0.829 V |
| tt, typical | 27 °C | 1.2 V | 54.93 | 1.518 | 0.862 V | 54.79 | 1.510 | 0.867 V |

CI run ci70 on commit 2e4787f read the three rows within 0.01 dB and 0.001 mV/e of these: 44.22 dB, 0.873 mV/e and 0.977 mV/e. CI run ci77 on commit 02181ea read 44.12 dB, 0.861 mV/e and 1.077 mV/e, within 0.003 mV/e of these, and CI run ci80 on commit bf551ec, whose extraction numbered the nets in another order, read 44.12 dB, 0.858 mV/e and 1.076 mV/e.

On the cell with MSW1 at 0.25 um, fast transistors with typical and wcs plates were also run from 0 °C to 85 °C (`signoff sim signoff/pixel_amp.toml ac charge --samples 0 --at cells=1 --corner ff_wcs,ff_typ --at temp=0,50,85 --at vdd=1.08,1.32`). Each entry is gain_db / gain_mv_per_e.

| plates, supply | 0 °C | 50 °C | 85 °C |
|---|---|---|---|
| typical, 1.08 V | 50.28 / 1.512 | 49.38 / 1.431 | 50.79 / 1.336 |
| typical, 1.32 V | 49.86 / 1.532 | 48.80 / 1.393 | 49.84 / 1.383 |
| wcs, 1.08 V | 46.42 / 1.126 | 44.19 / 0.867 | 45.25 / 0.954 |
| wcs, 1.32 V | 46.01 / 1.067 | 43.66 / 0.809 | 44.37 / 0.855 |

## Where the drift comes from

The selfbias deck of five of these points on the cell with MSW1 at 1 um was run again with the terminal currents of the devices on VB1, IN, VB2 and IN2 saved (PSP's ige and ise). Over the frame, from 12 us to 106 us:

| point | IN | VB1 | OUT1 | IN2 | OUT2 | MIN1 gate | MLD1 gate |
|---|---|---|---|---|---|---|---|
| ff, wcs, 27 °C, 1.32 V | +2.5 mV | -2.2 mV | -24.9 mV | -24.4 mV | +445 mV | 0.94 pA | 9.0 pA |
| ff, bcs, 27 °C, 1.32 V | +2.5 mV | -2.5 mV | -14.4 mV | -15.4 mV | +378 mV | 0.94 pA | 9.0 pA |
| tt, 27 °C, 1.2 V | +0.9 mV | -1.0 mV | -5.5 mV | -6.5 mV | +157 mV | 0.37 pA | 3.5 pA |
| ff, bcs, 125 °C, 1.08 V | +2.8 mV | -4.6 mV | +18.0 mV | +9.7 mV | -209 mV | 1.18 pA | 18.0 pA |
| ss, bcs, 125 °C, 1.08 V | +0.4 mV | -0.9 mV | +10.8 mV | +7.3 mV | -178 mV | 0.18 pA | 2.2 pA |

IN ramps on C_in, which no plate corner moves, and VB1 on CSTR1, so the plates move only the VB1 ramp: at ff, 27 °C wcs plates leave OUT1 10.5 mV lower than bcs plates. At ss, 125 °C VB1 falls 0.9 mV, where MLD1's gate current on CSTR1 and its own gate would take it about 0.6 mV. The rest fits the forward leakage of MHP1's junction, with VX1 43 mV to 50 mV under VB1 (design review 46). OUT2 moves 12 to 29 times as far as OUT1 over the frame, stage 2's own drift included.

The rows hold while OUT2 ends the frame between about 0.42 V (0.45 V at ff, 125 °C) and VDD - 0.21 V. At 1.08 V and a stage 2 gain of about 20 from OUT1, that is a band of roughly 20 mV for OUT1's drift over every process, plate corner and temperature, if OUT2 started the frame at one level everywhere. The cell's drift spans -25 mV to +18 mV.

## Gate currents of the two sides

Single devices at 5 uA (the NMOS at VDS 0.35 V, the PMOS at VSD 0.3 V), gate current and gm read at the gate voltage that gives the current, from DC sweeps at each section and temperature. The column gives gm·I_gate of MLD1's candidate over the same product of MIN1 (0.705/0.13 um), each normalised to tt, 27 °C, so 1.000 everywhere would keep a balance set at tt.

| MLD1 candidate | gm/ID at tt | ss -40 °C | ss 125 °C | tt -40 °C | tt 125 °C | ff -40 °C | ff 27 °C | ff 125 °C |
|---|---|---|---|---|---|---|---|---|
| 1.315/2.0 um (built) | 8.7 | 0.907 | 1.026 | 1.029 | 1.130 | 0.994 | 0.998 | 1.201 |
| 2.0/2.0 um | 10.3 | 0.966 | 0.938 | 1.080 | 1.051 | 1.051 | 1.015 | 1.144 |
| 3.0/2.0 um | 12.1 | 1.017 | 0.874 | 1.124 | 0.991 | 1.100 | 1.028 | 1.095 |
| 2.0/1.5 um | 11.5 | 1.054 | 0.892 | 1.140 | 0.979 | 1.075 | 0.990 | 1.046 |

From 27 °C to 125 °C at ff the built MLD1's gate current grows 1.81 times and MIN1's 1.28 times. A larger VB1 ramp that brings ff, 27 °C with wcs plates back into the band therefore takes ff, 125 °C with bcs plates out of it. The IN ramp reaches OUT2 through the whole gain, so only a ramp on VB1, which stage 1's load amplifies about as much as MIN1 does IN, can balance it. A ramp on VB2 reaches OUT2 at about 25 at tt (MLD2's gm over stage 2's output conductance in the sizes file), against about 560 for IN (54.9 dB), and would need some 20 times the IN ramp. The balancing current is then an NMOS gate's against a PMOS gate's, whatever the sizes. A MLD1 in weaker inversion tracks MIN1 better but gives stage 1 less gain and less of the OUT1 step 1 us after injection (83 against 136 uV/e at tt in attempt 4 below).

## Attempts

Attempts 1 and 7 were sized by the sizer, drawn and run through `signoff sim` as above. The others were run on the extracted netlist of the cell of commit 2e4787f with only the named instances' width and length changed (drain and source area and perimeter scaled at 0.34 um of diffusion per um of width), the benches run outside signoff with the corner's MOS, resistor, capacitor, HBT and diode sections and the bias replicas of the matching sizes file. The layout generator drew MLD1 at 3.495/2.0 um and at 0.81/1.2 um with VX1 cut from MHD1, and MDIO1 at 4 um with VDD shorted to VSS, so those cells were not drawn.

Each entry is gain_db / gain_mv_per_e.

| attempt | ff typ 27 °C 1.08 V | ff typ 27 °C 1.32 V | ff wcs 27 °C 1.08 V | ff wcs 27 °C 1.32 V | ff wcs -40 °C 1.32 V | ff wcs 125 °C 1.08 V | ff bcs 125 °C 1.08 V | ss bcs 125 °C 1.08 V | ss wcs 125 °C 1.08 V | ss wcs -40 °C 1.08 V | tt 27 °C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| the cell of commit 2e4787f, MSW1 0.15/1.0 um | 49.4 / 1.49 | 49.0 / 1.42 | 44.6 / 0.92 | 44.2 / 0.87 | 50.3 / 1.52 | 51.7 / 1.15 | 56.6 / 1.16 | 53.5 / 0.98 | 56.5 / 1.21 | 52.0 / 1.25 | 54.9 / 1.52 |
| 1. MLD1 1.38/2.1 um, 10 % more gate area | 52.1 / 1.51 | 51.9 / 1.59 | 47.8 / 1.31 | 47.4 / 1.25 | 51.5 / 1.60 | 54.9 / 1.20 | 54.2 / 0.15 | 53.0 / 0.94 | 56.1 / 1.16 | 52.1 / 1.26 | 55.4 / 1.54 |
| 2. MSW1 0.15/0.5 um, so that VX1 stays nearer VB1 when hot | | 48.9 / 1.42 | 44.6 / 0.92 | 44.2 / 0.87 | 50.2 / 1.52 | 51.6 / 1.14 | 56.6 / 1.16 | 54.0 / 1.01 | 56.9 / 1.25 | 52.0 / 1.25 | 54.9 / 1.52 |
| 2 with 1 | | 51.8 / 1.58 | 47.8 / 1.31 | 47.4 / 1.25 | 51.6 / 1.61 | 54.9 / 1.19 | 54.2 / 0.14 | 53.4 / 0.97 | 56.5 / 1.20 | 52.1 / 1.26 | 55.4 / 1.53 |
| 3. MLD1 2.0/2.0 um, about 10 S/A | | 50.7 / 1.25 | 48.0 / 1.23 | 47.6 / 1.18 | 51.2 / 1.29 | 48.6 / 0.90 | 53.6 / 0.91 | 53.2 / 0.96 | 55.3 / 1.11 | 50.4 / 1.01 | 53.5 / 1.21 |
| 4. MLD1 3.495/2.0 um at 12 S/A and MLD2 3.88/0.5 um, the sizer's with stage 1 at 26.5 dB, MCAS1 left as built | 54.0 / 1.01 | 53.9 / 1.05 | 52.3 / 1.04 | 52.1 / 1.07 | 53.1 / 1.11 | 51.4 / 0.76 | 54.6 / 0.75 | 49.7 / 0.68 | 51.8 / 0.79 | 49.8 / 0.81 | 54.7 / 1.00 |
| 4 with stage 2 at 6 uA, the sizer's (MCAS1 3.545/0.25 um, MIN2 0.615/0.5 um, MCAS2 2.72/0.5 um, MLD2 4.33/0.35 um, CC 4.6 x 4.6 um) | 50.2 / 1.25 | 50.4 / 1.30 | 48.2 / 1.18 | 48.4 / 1.19 | 50.5 / 1.34 | 46.1 / 0.77 | 50.4 / 0.78 | 53.4 / 1.04 | 54.3 / 1.10 | 48.2 / 0.93 | 51.5 / 1.23 |
| 5. MDIO2 0.45/1.0 um and MSW1 0.15/0.25 um, OUT2 lower | 51.8 / 1.51 | 50.8 / 1.57 | 47.3 / 1.26 | 46.2 / 1.10 | 51.0 / 1.61 | 53.5 / 1.19 | 56.9 / 0.43 | 50.7 / 0.76 | 53.2 / 0.95 | 52.9 / 1.30 | 56.0 / 1.55 |
| 5 with MLD1 1.35/2.05 um | 52.9 / 1.52 | 52.1 / 1.59 | 48.9 / 1.48 | 47.9 / 1.31 | 51.6 / 1.63 | 54.9 / 1.21 | 54.1 / 0.12 | 50.5 / 0.74 | 53.0 / 0.93 | 53.0 / 1.30 | 56.2 / 1.55 |
| 6. MIN1 0.39/0.13 um at 8 S/A, MLD1 0.81/1.2 um and MLD2 2.885/0.35 um, the sizer's, MCAS1 left as built | 50.3 / 1.20 | 50.2 / 1.26 | 47.9 / 1.22 | 47.7 / 1.27 | 52.4 / 1.30 | 40.7 / 0.49 | 47.0 / 0.85 | 51.2 / 0.83 | 53.4 / 0.97 | 51.2 / 0.39 | 54.9 / 1.21 |
| 7. MSW1 0.15/0.25 um, drawn and run through `signoff sim` (commit 02181ea) | 49.3 / 1.48 | 48.8 / 1.40 | 44.5 / 0.91 | 44.1 / 0.86 | 50.1 / 1.51 | 51.8 / 1.12 | 56.5 / 1.14 | 54.7 / 1.08 | 57.3 / 1.32 | 51.9 / 1.25 | 54.8 / 1.51 |

No attempt holds both rows at every point. A larger VB1 ramp (1, 5 with MLD1) mends typical plates at 27 °C and the charge row with wcs plates, and loses ff, 125 °C with bcs plates, where OUT2 reaches the floor of stage 2. MSW1 at 0.5 um alone lifts ss, 125 °C with bcs plates to 1.01 mV/e and moves no other point by more than 0.5 dB or 0.05 mV/e, and at 0.25 um (7) the drawn cell reads 1.08 mV/e there, which the cell now ships. MLD1 in weaker inversion holds the gain row at ff, 27 °C with wcs plates at 12 S/A (4) and not at 10 S/A (3). At 12 S/A stage 1 gives 25 dB and the charge row 1 us after injection falls to about 1 mV/e at tt. That reading grows with stage 1's gain and MIN2's gm, since OUT2's time constant, the 2 pF column over stage 2's output conductance in the sizes file, is about 1 us at tt, and 6 uA in stage 2 brings it back to 1.23 mV/e at tt, while the gain row falls under 50 dB at ss, -40 °C and at ff with wcs plates. A lean MIN1 (6) cuts the IN ramp by about 30 %, and at ss, -40 °C stage 1 then leaves its operating point (22.8 uA of supply current).

## MSW1 length

Once the stage 1 hold is open, MSW1's off current charges VX1 and MDIO1 passes it on to OUT1. At ss, 125 °C and 1.08 V VX1 rests under VB1, so that MHP1's junction on VB1 is forward-biased into its n-well and takes charge off CSTR1 on top of MLD1's gate current. A shorter MSW1 passes more off current and lifts VX1. At the frame end there, with bcs plates, the probe of the cell drawn with MSW1 at 0.25 um puts VX1 37 mV under VB1 against 43 mV with 1 um, MHP1's current at 0.84 pA against 1.01 pA, and OUT2 at 0.429 V against 0.404 V. With 0.5 um VX1 sat 41 mV under VB1, and MHP1 passed 0.95 pA.

The lengths below were run on the extracted netlist of the cell drawn with MSW1 at 0.5 um, with only MSW1's length changed, as the attempts above. The figures at 0.5 um equal those of `signoff sim` on that cell.

| MSW1 | ss bcs 125 °C 1.08 V | ss wcs 125 °C 1.08 V | ff bcs 125 °C 1.08 V | ff wcs 125 °C 1.08 V | tt 27 °C 1.2 V |
|---|---|---|---|---|---|
| 0.5 um | 53.95 / 1.021 | 56.88 / 1.245 | 56.58 / 1.159 | 51.68 / 1.142 | 54.90 / 1.516 |
| 0.35 um | 54.30 / 1.044 | 57.04 / 1.279 | 56.55 / 1.152 | 51.74 / 1.132 | 54.85 / 1.512 |
| 0.25 um | 54.68 / 1.070 | 57.28 / 1.318 | 56.49 / 1.145 | 51.77 / 1.122 | 54.80 / 1.510 |
| 0.18 um | 54.78 / 1.074 | | | 51.78 / 1.112 | 54.77 / 1.509 |
| 0.13 um | 53.98 / 1.010 | | | 51.75 / 1.104 | 54.84 / 1.515 |

At 0.18 um and 0.13 um ss with wcs plates was also run at 125 °C and 1.32 V (59.09 / 1.478 and 59.24 / 1.486), ff with bcs plates at 125 °C at 1.32 V (56.74 / 1.148 and 56.64 / 1.134), and ss with wcs plates at -40 °C and 1.08 V read 51.97 / 1.252 and 51.95 / 1.252. 0.25 um gives the most at ss, 125 °C with bcs plates for the least change elsewhere, and the drawn cell at 0.25 um reads as the edited one within 0.01 mV/e there (1.077 mV/e).

## No size holds both ends

The VB1 ramp was scaled alone by drawing CSTR1 narrower in the extracted netlist of the cell with MSW1 at 0.25 um (11 um times 1, 0.909, 0.833 and 0.769, a ramp 1 to 1.3 times as large). That stands for any MLD1 of the built MLD1's gate current per area and temperature law, without the change of gm that a new MLD1 brings. MDIO2 at 0.45/1.0 um in place of 0.3/1.0 um lowers OUT2's resting level by the hold. Each entry is gain_db / gain_mv_per_e, from the ac and charge benches run as the attempts above.

| VB1 ramp, MDIO2 | ff wcs 27 °C 1.32 V | ff wcs 27 °C 1.08 V | ff typ 27 °C 1.32 V | ff bcs 125 °C 1.08 V | ff wcs 125 °C 1.08 V | ss bcs 125 °C 1.08 V | ss wcs 125 °C 1.08 V | ss wcs -40 °C 1.08 V | tt 27 °C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| 1.0, 0.3 um (as built) | 44.12 / 0.858 | 44.50 / 0.914 | 48.81 / 1.401 | 56.49 / 1.142 | 51.75 / 1.122 | 54.68 / 1.077 | 57.29 / 1.320 | 51.95 / 1.251 | 54.79 / 1.510 |
| 1.0, 0.45 um | 46.20 / 1.101 | 47.33 / 1.259 | 50.81 / 1.571 | 56.83 / 0.423 | 53.56 / 1.188 | 50.71 / 0.767 | 53.30 / 0.951 | 52.88 / 1.302 | 56.03 / 1.547 |
| 1.1, 0.3 um | 48.74 / 1.409 | 48.98 / 1.453 | 52.61 / 1.572 | 52.18 / 0.128 | 55.10 / 1.156 | 53.68 / 0.998 | 56.51 / 1.217 | 52.37 / 1.263 | 55.58 / 1.531 |
| 1.1, 0.45 um | 50.71 / 1.612 | 51.46 / 1.539 | 53.90 / 1.595 | 45.21 / 0.007 | 56.12 / 1.212 | 50.04 / 0.707 | 52.33 / 0.879 | 53.26 / 1.313 | 56.67 / 1.566 |
| 1.2, 0.3 um | 52.46 / 1.596 | 52.44 / 1.522 | 54.96 / 1.581 | 39.85 / -0.019 | 56.82 / 1.183 | 52.90 / 0.932 | 55.62 / 1.139 | 52.75 / 1.277 | 56.26 / 1.532 |
| 1.2, 0.45 um | 53.81 / 1.620 | 54.10 / 1.548 | 55.86 / 1.601 | 38.71 / -0.031 | 57.29 / 0.589 | 49.50 / 0.658 | 51.62 / 0.821 | 53.62 / 1.327 | 57.22 / 1.564 |
| 1.3, 0.3 um | 54.77 / 1.613 | 54.59 / 1.530 | 56.43 / 1.592 | 36.59 / -0.031 | 55.88 / 0.225 | 52.04 / 0.873 | 54.69 / 1.054 | 53.10 / 1.284 | 56.78 / 1.541 |
| 1.3, 0.45 um | 55.71 / 1.633 | 55.76 / 1.552 | 57.10 / 1.609 | 36.35 / -0.033 | 49.81 / 0.065 | 48.84 / 0.613 | 50.97 / 0.757 | 53.97 / 1.333 | 57.62 / 1.571 |

Fast transistors with wcs plates at 27 °C hold both rows only from a VB1 ramp 1.2 times the built one, or 1.1 times with OUT2 resting lower. Fast transistors with bcs plates at 125 °C and 1.08 V lose the charge row from 1.1 times, and with OUT2 resting lower already at 1.0 times. Slow transistors at 125 °C lose it from 1.1 times with bcs plates (0.998 mV/e), and with OUT2 resting lower with either plate. No point of the two knobs holds both ends. The two ends differ by the plates, which make the VB1 ramp 1.1 / 0.9 times as large with bcs plates as with wcs plates, and by the temperature law, since from 27 °C to 125 °C at ff MLD1's gate current grows 1.81 times and MIN1's 1.28 times. The third knob, MLD1 in weaker inversion, tracks MIN1's gate current better with temperature and costs stage 1 the gain that the charge row needs 1 us after injection (attempts 3 and 4). Holding both ends would need a balance on VB1 whose size does not follow the MIM plate, or a leakage of MIN1's kind, which is a change of the circuit and not of its sizes.
