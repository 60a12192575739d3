# MIM plates against the transistors

The cell of commit 2e4787f fails the gain row on fast transistors with typical and wcs MIM plates at 27 °C, the charge row with wcs plates there, and the charge row on slow transistors with bcs plates at 125 °C and 1.08 V (rows gain_mim, charge_gain_mim and charge_gain_ss_bcs). Figures of 25 Dec, one thread per ngspice run.

## The cell as built

`signoff sim signoff/pixel_amp.toml selfbias ac charge --samples 0 --at cells=1` with `--corner` and `--at temp=..,vdd=..` for each point, on the extracted cell. ff_cold is ff with bcs plates and ss_hot ss with wcs plates. OUT2 is final_out2_v of the selfbias bench, at the frame end.

| process, plates | temperature | supply | gain_db | gain_mv_per_e | OUT2 at the frame end |
|---|---|---|---|---|---|
| ff, bcs | 27 °C | 1.08 V | 53.14 | 1.469 | 0.819 V |
| ff, typical | 27 °C | 1.08 V | 49.39 | 1.490 | 0.905 V |
| ff, wcs | 27 °C | 1.08 V | 44.60 | 0.925 | 0.950 V |
| ff, bcs | 27 °C | 1.32 V | 52.91 | 1.547 | 1.071 V |
| ff, typical | 27 °C | 1.32 V | 48.96 | 1.421 | 1.151 V |
| ff, wcs | 27 °C | 1.32 V | 44.23 | 0.874 | 1.193 V |
| ff, bcs | -40 °C | 1.32 V | 53.69 | 1.554 | 1.024 V |
| ff, typical | -40 °C | 1.32 V | 52.14 | 1.579 | 1.093 V |
| ff, wcs | -40 °C | 1.32 V | 50.29 | 1.518 | 1.143 V |
| ff, bcs | 125 °C | 1.08 V | 56.62 | 1.164 | 0.567 V |
| ff, wcs | 125 °C | 1.08 V | 51.67 | 1.149 | 0.838 V |
| ss, bcs | 125 °C | 1.08 V | 53.54 | 0.977 | 0.404 V |
| ss, wcs | 125 °C | 1.08 V | 56.53 | 1.206 | 0.458 V |
| ss, bcs | -40 °C | 1.08 V | 52.01 | 1.190 | 0.812 V |
| ss, wcs | -40 °C | 1.08 V | 51.96 | 1.255 | 0.829 V |
| tt, typical | 27 °C | 1.2 V | 54.93 | 1.518 | 0.862 V |

CI run ci70 on the same commit read the three rows within 0.01 dB and 0.001 mV/e of these: 44.22 dB, 0.873 mV/e and 0.977 mV/e.

## Where the drift comes from

The selfbias deck of five of these points was run again with the terminal currents of the devices on VB1, IN, VB2 and IN2 saved (PSP's ige and ise). Over the frame, from 12 us to 106 us:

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

Attempt 1 was sized by the sizer, drawn and run through `signoff sim` as above. The others were run on the extracted netlist of the cell as built with only the named instances' width and length changed (drain and source area and perimeter scaled at 0.34 um of diffusion per um of width), the benches run outside signoff with the corner's MOS, resistor, capacitor, HBT and diode sections and the bias replicas of the matching sizes file. The layout generator drew MLD1 at 3.495/2.0 um and at 0.81/1.2 um with VX1 cut from MHD1, and MDIO1 at 4 um with VDD shorted to VSS, so those cells were not drawn.

Each entry is gain_db / gain_mv_per_e.

| attempt | ff typ 27 °C 1.08 V | ff typ 27 °C 1.32 V | ff wcs 27 °C 1.08 V | ff wcs 27 °C 1.32 V | ff wcs -40 °C 1.32 V | ff wcs 125 °C 1.08 V | ff bcs 125 °C 1.08 V | ss bcs 125 °C 1.08 V | ss wcs 125 °C 1.08 V | ss wcs -40 °C 1.08 V | tt 27 °C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| the cell as built | 49.4 / 1.49 | 49.0 / 1.42 | 44.6 / 0.92 | 44.2 / 0.87 | 50.3 / 1.52 | 51.7 / 1.15 | 56.6 / 1.16 | 53.5 / 0.98 | 56.5 / 1.21 | 52.0 / 1.25 | 54.9 / 1.52 |
| 1. MLD1 1.38/2.1 um, 10 % more gate area | 52.1 / 1.51 | 51.9 / 1.59 | 47.8 / 1.31 | 47.4 / 1.25 | 51.5 / 1.60 | 54.9 / 1.20 | 54.2 / 0.15 | 53.0 / 0.94 | 56.1 / 1.16 | 52.1 / 1.26 | 55.4 / 1.54 |
| 2. MSW1 0.15/0.5 um, so that VX1 stays nearer VB1 when hot | | 48.9 / 1.42 | 44.6 / 0.92 | 44.2 / 0.87 | 50.2 / 1.52 | 51.6 / 1.14 | 56.6 / 1.16 | 54.0 / 1.01 | 56.9 / 1.25 | 52.0 / 1.25 | 54.9 / 1.52 |
| 2 with 1 | | 51.8 / 1.58 | 47.8 / 1.31 | 47.4 / 1.25 | 51.6 / 1.61 | 54.9 / 1.19 | 54.2 / 0.14 | 53.4 / 0.97 | 56.5 / 1.20 | 52.1 / 1.26 | 55.4 / 1.53 |
| 3. MLD1 2.0/2.0 um, about 10 S/A | | 50.7 / 1.25 | 48.0 / 1.23 | 47.6 / 1.18 | 51.2 / 1.29 | 48.6 / 0.90 | 53.6 / 0.91 | 53.2 / 0.96 | 55.3 / 1.11 | 50.4 / 1.01 | 53.5 / 1.21 |
| 4. MLD1 3.495/2.0 um at 12 S/A and MLD2 3.88/0.5 um, the sizer's with stage 1 at 26.5 dB, MCAS1 left as built | 54.0 / 1.01 | 53.9 / 1.05 | 52.3 / 1.04 | 52.1 / 1.07 | 53.1 / 1.11 | 51.4 / 0.76 | 54.6 / 0.75 | 49.7 / 0.68 | 51.8 / 0.79 | 49.8 / 0.81 | 54.7 / 1.00 |
| 4 with stage 2 at 6 uA, the sizer's (MCAS1 3.545/0.25 um, MIN2 0.615/0.5 um, MCAS2 2.72/0.5 um, MLD2 4.33/0.35 um, CC 4.6 x 4.6 um) | 50.2 / 1.25 | 50.4 / 1.30 | 48.2 / 1.18 | 48.4 / 1.19 | 50.5 / 1.34 | 46.1 / 0.77 | 50.4 / 0.78 | 53.4 / 1.04 | 54.3 / 1.10 | 48.2 / 0.93 | 51.5 / 1.23 |
| 5. MDIO2 0.45/1.0 um and MSW1 0.15/0.25 um, OUT2 lower | 51.8 / 1.51 | 50.8 / 1.57 | 47.3 / 1.26 | 46.2 / 1.10 | 51.0 / 1.61 | 53.5 / 1.19 | 56.9 / 0.43 | 50.7 / 0.76 | 53.2 / 0.95 | 52.9 / 1.30 | 56.0 / 1.55 |
| 5 with MLD1 1.35/2.05 um | 52.9 / 1.52 | 52.1 / 1.59 | 48.9 / 1.48 | 47.9 / 1.31 | 51.6 / 1.63 | 54.9 / 1.21 | 54.1 / 0.12 | 50.5 / 0.74 | 53.0 / 0.93 | 53.0 / 1.30 | 56.2 / 1.55 |
| 6. MIN1 0.39/0.13 um at 8 S/A, MLD1 0.81/1.2 um and MLD2 2.885/0.35 um, the sizer's, MCAS1 left as built | 50.3 / 1.20 | 50.2 / 1.26 | 47.9 / 1.22 | 47.7 / 1.27 | 52.4 / 1.30 | 40.7 / 0.49 | 47.0 / 0.85 | 51.2 / 0.83 | 53.4 / 0.97 | 51.2 / 0.39 | 54.9 / 1.21 |

No attempt holds both rows at every point. A larger VB1 ramp (1, 5 with MLD1) mends typical plates at 27 °C and the charge row with wcs plates, and loses ff, 125 °C with bcs plates, where OUT2 reaches the floor of stage 2. MSW1 at 0.5 um alone lifts ss, 125 °C with bcs plates to 1.01 mV/e and moves no other point by more than 0.5 dB or 0.05 mV/e. MLD1 in weaker inversion holds the gain row at ff, 27 °C with wcs plates at 12 S/A (4) and not at 10 S/A (3). At 12 S/A stage 1 gives 25 dB and the charge row 1 us after injection falls to about 1 mV/e at tt. That reading grows with stage 1's gain and MIN2's gm, since OUT2's time constant, the 2 pF column over stage 2's output conductance in the sizes file, is about 1 us at tt, and 6 uA in stage 2 brings it back to 1.23 mV/e at tt, while the gain row falls under 50 dB at ss, -40 °C and at ff with wcs plates. A lean MIN1 (6) cuts the IN ramp by about 30 %, and at ss, -40 °C stage 1 then leaves its operating point (22.8 uA of supply current).
